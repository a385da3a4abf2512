* The reference's two gm outputs for a block bench whose question is not the reference: tt
* currents (bias block: nb_gm 80 uA, 3/4 of it in the lower range; vcmi 160 uA) from ideal
* sources into copies of the bias block's own output diodes.
.subckt gmbias vdd vss nb_gm vcmi params: range_lo=0
Ig vdd nb_gm dc {80u*(1 - 0.25*range_lo)}
* the tail mirror's unit diode (bias block XNG)
XNG nb_gm nb_gm vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.5 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56
Iv vdd vcmi dc 160u
* the vcmi diode (bias block XNV)
XNV vcmi vcmi vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 nf=2 ad=0.1624 as=0.3248 pd=1.7 ps=3.4
.ends gmbias
