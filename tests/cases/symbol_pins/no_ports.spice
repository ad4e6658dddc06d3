* made-up SPICE file whose subcircuit has parameters but no ports
.subckt t_mirror w=1
.ends t_mirror
