* Hall plate bench model (not a cell of the macro).
* A 700 Ohm four-terminal bridge: current terminals ip (current in) and in (current out),
* sense terminals sp and sn at the midpoints of the two arms. Its resistors make the plate's
* thermal noise: each sense terminal sees 700||700, the differential source is 700 Ohm.
* Hall term: 0.032 V/(mA T) x measured plate current x field, in series with the sense terminals,
* half on each side so that it adds no common mode. The field is the voltage of node fld in tesla
* (the bench makes it from its own clock source advanced by t_lead, never from ph).
* Static offset: the two arms towards in differ by d = 4*vos/I0 Ohm (I0 = 2 mA), split +-d/2,
* so that V(sp)-V(sn) = vos at 2 mA with no field; vos is +-800 uV (ten times full scale).
.subckt plate ip in sp sn fld vos=0
vmeas ip ipm dc 0
r1 ipm spi 700
r2 spi in  {700 + 4*vos/2m/2}
r3 ipm sni 700
r4 sni in  {700 - 4*vos/2m/2}
* Hall voltage, split between the two sense terminals
bhp sp spi v = 0.5*32*i(vmeas)*v(fld)
bhn sni sn v = 0.5*32*i(vmeas)*v(fld)
.ends plate
