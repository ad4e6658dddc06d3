* made-up SPICE file that defines another cell only
.subckt t_other A B
.ends t_other
