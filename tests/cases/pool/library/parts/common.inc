.subckt load a b
r1 a b {1k*scale}
.ends load
