.subckt load A B
R1 A B 4k
.ends load
