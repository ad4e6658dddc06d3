# Made-up mismatch constants for tests/sizing.test, in the form that
# tools/mismatch_mc.tcl writes. Each sigma is sqrt(2) gm/Id A_card / sqrt(W L).

set mismatch(format) 1

set mismatch(points) {
    {type n w 2 l 8 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0497679 vt_sigma 0.00192899 vt_gain 25.80 gmid 25.80 vgs 0.3620}
    {type n w 2 l 8 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0427271 vt_sigma 0.00192899 vt_gain 22.15 gmid 22.15 vgs 0.4357}
    {type n w 4 l 16 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0250768 vt_sigma 0.000964494 vt_gain 26.00 gmid 26.00 vgs 0.3700}
    {type n w 4 l 16 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0217011 vt_sigma 0.000964494 vt_gain 22.50 gmid 22.50 vgs 0.4400}
    {type p w 2 l 8 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0683795 vt_sigma 0.0038502 vt_gain 17.76 gmid 17.76 vgs 0.4155}
    {type p w 2 l 8 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0510536 vt_sigma 0.0038502 vt_gain 13.26 gmid 13.26 vgs 0.5297}
    {type p w 4 l 16 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0336892 vt_sigma 0.0019251 vt_gain 17.50 gmid 17.50 vgs 0.4300}
    {type p w 4 l 16 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0248338 vt_sigma 0.0019251 vt_gain 12.90 gmid 12.90 vgs 0.5500}
}
