# Mismatch constants with a sigma that is not a number

set mismatch(format) 1

set mismatch(points) {
    {type n w 2 l 8 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0497679 gmid 25.80 vgs 0.3620}
    {type n w 2 l 8 current 60e-9 samples 200 seed 1 mean 0.0 sigma 4.3% gmid 22.15 vgs 0.4357}
    {type n w 4 l 16 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0250768 gmid 26.00 vgs 0.3700}
    {type n w 4 l 16 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0217011 gmid 22.50 vgs 0.4400}
    {type p w 2 l 8 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0683795 gmid 17.76 vgs 0.4155}
    {type p w 2 l 8 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0510536 gmid 13.26 vgs 0.5297}
    {type p w 4 l 16 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0336892 gmid 17.50 vgs 0.4300}
    {type p w 4 l 16 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0248338 gmid 12.90 vgs 0.5500}
}
