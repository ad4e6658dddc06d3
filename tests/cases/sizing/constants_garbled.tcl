# Mismatch constants cut off in the middle of the points list

set mismatch(format) 1

set mismatch(points) {
    {type n w 2 l 8 current 10e-9 samples 200 seed 1 mean 0.0 sigma 0.0497679 vt_sigma 0.00192899 vt_gain 25.80 gmid 25.80 vgs 0.3620}
    {type n w 2 l 8 current 60e-9 samples 200 seed 1 mean 0.0 sigma 0.0
