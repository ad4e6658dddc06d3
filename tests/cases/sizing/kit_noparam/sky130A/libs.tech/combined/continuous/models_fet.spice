* Cut-down model card for tests/sizing.test

.model nlowvt_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 7E-6
+ rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9
