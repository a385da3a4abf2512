# buf

The buffer turns the tank voltage into a rail-to-rail differential clock. Its input is
AC-coupled (200 fF MIM and 27 kohm of res_high_po to vcmb), because the tank common mode moves
from 0.5 to 1.8 V over the corners and through wake (R7). A linear resistively loaded NMOS pair
(gain about 3) comes first, then a second AC coupling that removes that stage's offset, six CML
limiting stages, and an AC coupling into CMOS inverters that bias themselves at their switching
point through 20 kohm. An inverter taper drives the sampler load.

| port | meaning |
|---|---|
| tank_p, tank_n | the tank, AC-coupled inside |
| nb_buf | gate of the bias block's NMOS mirror, 0 V in power-down |
| en, enb | enable and its complement |
| out_p, out_n | rail-to-rail clock; out_p follows tank_p |

nb_buf carries (vdd - Vgs)/R in res_high_po, so each tail's I x R_load swing follows vdd - Vgs
and not the sheet resistance, the temperature or the rtrim code. With en low the tails are off,
the CMOS inputs are parked at vss and the outputs are held low.

The AM-to-PM of this chain is 6 to 8 degrees, far from its 1 degree row: the CML stages have a
gain near 2 at the carrier and about 30 degrees of lag each, so a small tank amplitude passes
four stages before it limits. The three attempts to mend it are in doc/failures.md.
