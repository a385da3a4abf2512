# gm: the transconductor

The gm cell turns the quadrant mux's differential clock (mx_p, mx_n) into a current in the tank.
It is an NMOS differential pair with a resistor between the sources, a cascode on each drain and
one tail sink on each source. The gates are AC-coupled through 200 fF MIMs and held at vcmi
through 4 kohm of res_high_po, because the mux runs at a low common mode (about 0 V).

## Ports

| port | direction | use |
|---|---|---|
| mx_p, mx_n | in | clock from the quadrant mux, 0 V common mode |
| vcmi | in | gate bias from the bias block (Vgs of the pair plus about 0.3 V) |
| nb_gm | in | gate of the tail mirror (unit nfet_01v8_lvt w=4 l=0.5, about 50 uA at tt); 0 V turns the cell off |
| tank_p, tank_n | out | drains of the cascodes on the tank |
| en, enb | in | not used |

XM1 (gate from mx_p) drives tank_n, so v(tank_p) - v(tank_n) follows v(mx_p) - v(mx_n) at
resonance.

## Swing and linearity

The signal current a side is v_gate / (R_deg + 2/gm). The first circuit had 296 ohm of
degeneration against 2/gm of about 370 ohm, so the resistor capped the current whatever the
tail. With 80 ohm and a pair at gm/ID 14 (2/gm about 310 ohm at tt) the pair's own gm sets most
of it. A wider pair does not help: its gate capacitance takes more of the mux's swing than it
gains in gm (64 um gave 79 mV against 84 mV at 42 um, at tt, 150 fF coupling). The coupling MIM
went from 150 to 200 fF for the same reason (with 150 fF the gate got 0.75 of the swing at mx
at ss_cold).
The replica of the gm input in the quadrant mux follows these sizes (sizing/size_qmux.py reads
them from this cell).

The third harmonic of the tank voltage stays at -46 dBc at ss_cold, where the tail is smallest
and the pair is closest to weak inversion, and near -54 dBc at tt.

## Output conductance and headroom

Without a cascode the pair's drain conductance (gm/gds about 15 at ff_hot for l = 0.15) loaded
the tank with 72 to 182 uS, and this loss does not track the load's G. The cascodes are l = 0.25
(gm/gds about 50) at the pair's width: a cascode of l = 0.15 still left 45 uS at ff_hot. The
pole at the cascode's source is near 10 GHz, a fixed delay at the carrier.

The cascode gate vcas is made in the cell from nb_gm. A follower XNR, a one-ninth replica of the
pair with its gate on vcmi, sits at the pair's source voltage. Above it, 50 uA through XRV
(5.6 kohm) gives the pair's drain-source headroom, and the diode XNA, a replica of the cascode
at its density, adds the cascode's Vgs. The 50 uA comes from one nb_gm unit through an lvt PMOS
mirror, which stays saturated with vcas near 1.3 V at ss_cold. The follower and the stack
draw 150 uA from vdd (0.27 mW at tt).

We measure the margins Vds - Vdsat at the operating point in the gm_rout bench. The cascode's
figure already has 50 mV taken off for the tank swing. At ss_cold the tank common mode is
0.97 V with today's load, so the cascode has about 0.2 V to spare if the load moves the common
mode down to 0.75 V.

## Gate bias at wake

At en, vcmi charges both coupling MIMs and the pair's gates from 0 V. The bias block's vcmi
branch carries 160 uA for this (80 uA left the gates 20 ns from settled at ss_cold). From about
12 ns after en at tt the gates follow vcmi within 0.2 %, and what is left is the bias
reference's own settling.

## Power-down

With nb_gm at 0 V the tails, the follower's sink and the mirror into the stack carry no current,
so the cell draws only leakage. At wake, vcas is charged by 50 uA, so its decoupling MIM is kept
small (50 fF) and vcas settles together with the bias.

## Junction estimates

The pair and the cascodes are drawn as nf = 8 fingers of Wf = W/8: nf/2 drain strips and
nf/2 + 1 source strips of 0.29*Wf um^2 and 2*(Wf + 0.29) um each. The other devices take
ad = as = 0.29*W um^2 and pd = ps = 2*W + 0.58*nf um.
