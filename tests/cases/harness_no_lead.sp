* a harness whose lead has no unit
.param t_lead = 12
