# buf

The buffer turns the tank voltage into a rail-to-rail differential clock. Its input is
AC-coupled (200 fF MIM and 27 kohm of res_high_po to vcmb), because the tank common mode moves
from 0.5 to 1.8 V over the corners and through wake (R7). A linear resistively loaded NMOS pair
(gain about 3) comes first, then six CML limiting stages, of which stages 2 to 5 are AC-coupled
(100 fF, 20 kohm to stage 1's output common mode) so that the offsets of stages 1 to 4 do not
reach the edges. A last AC coupling feeds the CMOS inverters. The first two inverters are each
AC-coupled and bias themselves at their switching point through 20 kohm from their own output,
and a third, larger inverter drives the sampler load.

| port | meaning |
|---|---|
| tank_p, tank_n | the tank, AC-coupled inside |
| nb_buf | gate of the bias block's NMOS mirror, 0 V in power-down |
| en, enb | enable and its complement |
| out_p, out_n | rail-to-rail clock; out_p follows tank_p |

nb_buf carries (vdd - Vgs)/R in res_high_po, so each tail's I x R_load swing follows vdd - Vgs
and not the sheet resistance, the temperature or the rtrim code. With en low the tails are off,
the first inverters' inputs are parked at vss, the second inverters' inputs and outputs are held
at vdd with their footers off, and the outputs are held low.

The rising against falling edge offset comes from mismatch, and most of it from the single-ended
inverters of the two sides. When the second inverter was DC-coupled to the first one, their two
switching points were compared on the first one's small swing, and the two sides' inverters gave
a sigma of about 1.8 degrees at ss_cold. Each of the first two inverters sees only its own
switching point, and of the CML stages only stages 5 to 7 add their offsets to the limited edges.
The sigma is still near 0.4 degrees, so the 0.5 degree row holds on its 4 samples with little
margin (another draw, `signoff sim --seed 100`, read 0.42 to 0.60 degrees).

The AM-to-PM of the chain is still above its 1 degree row: the CML stages have a gain near 2 at
the carrier and about 30 degrees of lag each, so a small tank amplitude passes four stages before
it limits. The three attempts to mend it and the edge offset work are in Design failures (tank
capacitors and buffer).

The figures below are from `signoff sim` of commit 9d54af5 on the buffer benches (buf_ampm with its
4 mismatch samples at ss_cold, the others at the corners only). p_mw is one buffer's power in
buf_ampm. Before the couplings (`signoff sim` on commit 5483254) it was 3.54 mW at tt, 2.36 mW
at ss_cold and 5.34 mW at ff_hot, so the buffer now takes 0.11 mW more at tt, with the second
inverters self-biased.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| buf_ampm.offs_deg | 0.04 | 0.05 (samples 0.001 to 0.34) | 0.04 | <= 0.5 at ss_cold |
| buf_ampm.ampm_deg | 2.69 | 3.81 (samples 3.17 to 4.28) | 1.43 | <= 1 |
| buf_ampm.swing_pct | 103.2 | 106.4 | 101.4 | >= 90 |
| buf_ampm.p_mw | 3.66 | 2.38 | 5.66 | |
| buf_wake.wake_ns | 4.10 | 8.98 | 4.02 | <= 12 |
| buf_zin.g_in_pct | 0.614 | 0.600 | 0.643 | <= 1 |
| buf_pd.ipd_ua | 0.0042 | 0.00007 | 1.68 | <= 2 |
