set sizing(slice7,sigma_lsb)     0.215
