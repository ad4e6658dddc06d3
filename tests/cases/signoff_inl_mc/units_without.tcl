# written for signoff_inl_mc.test: predictions of 0.1 LSB at every inner threshold
set sizing(inl2,sigma_lsb) 0.1
set sizing(inl3,sigma_lsb) 0.1
set sizing(inl5,sigma_lsb) 0.1
set sizing(inl6,sigma_lsb) 0.1
