set sizing(slice1,sigma_lsb)     0.04
