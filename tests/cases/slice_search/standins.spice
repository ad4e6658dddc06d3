* Behavioural stand-ins of a flash3 slice for the threshold search tests.
* Thresholds are given in IREF. T is switched to VDD once IIN rises above up
* and back to VSS once it falls below down, by a voltage-controlled switch
* with hysteresis. The supply carries IREF itself, rest IREF, and a triangle
* of peak IREF that is 0.02 IREF wide on each side of at.

.subckt switch_slice IIN IREF T VDD VSS up=1 down=0.9 rest=3 peak=0 at=0
Vinput     IIN   VSS 0
Vreference VDD   IREF 0
Hlevel     level VSS Vinput {1/iref}
Sdecide    VDD   T level VSS threshold
Rload      T     VSS 1T
Irest      VDD   VSS {rest*iref}
Bpeak      VDD   VSS I = {peak*iref} * max(0, 1 - abs(V(level) - {at}) / 0.02)
.model threshold sw vt={(up+down)/2} vh={(up-down)/2} ron=1 roff=1e12
.ends

* T held at VSS whatever the input
.subckt dead_slice IIN IREF T VDD VSS rest=3
Vinput     IIN VSS 0
Vreference VDD IREF 0
Rload      T   VSS 1Meg
Irest      VDD VSS {rest*iref}
.ends

* T held at VDD whatever the input
.subckt stuck_slice IIN IREF T VDD VSS rest=3
Vinput     IIN VSS 0
Vreference VDD IREF 0
Rload      T   VDD 1Meg
Irest      VDD VSS {rest*iref}
.ends
