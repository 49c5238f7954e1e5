* a harness with its lead
.param t_lead = 12n
.param tclk = 200n
