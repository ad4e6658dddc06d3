* t_slice cut off after its first line
.subc
