* Off-core tank coil, bench model (the kit has no inductor model): 16 nH between the pins,
* a parallel loss for Q 10 at the range's carrier, 50 fF from each pin to ground.
* Rp = Q w L: 1257 ohm at 1.25 GHz (0.80 mS), 1068 ohm at 1.0625 GHz (0.94 mS).
.subckt coil tank_p tank_n vss params: fc=1.25e9
L1 tank_p tank_n 16n
R1 tank_p tank_n {10*2*3.14159265*fc*16n}
C1 tank_p vss 50f
C2 tank_n vss 50f
.ends coil
