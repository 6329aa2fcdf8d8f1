.subckt t_ring b
.ends t_ring
