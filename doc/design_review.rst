Second review of the plan
=========================

Cases found by reading the plan and the specification, each checked here with the shortest
simulation that shows it. The figures name their bench; "schematic" means the transistor
netlists of cells/.

Case 1: off bank units keep a charge after wake
-----------------------------------------------

Where: architecture section 3 (bank unit, R1) and section 7 (whole bench).

In power-down the gm tail is off and the diode-connected PMOS load pulls the tank towards vdd. At
wake the tank common mode falls to its running value (about 0.5 V lower). The bottom plates of
the off units float, so the fall pushes them negative through their MIMs; their junction
capacitance changes, and only leakage brings them back, over microseconds. A bench that takes
its final phase inside one short transient would call the wake done while the phase still
drifts. Turning units off also leaves the switch's channel charge on the plates.

It held: benches/bank_wake.sp (bank alone, code 0, tank common mode falling 1.3 to 0.8 V) shows
the plates at about -0.38 V and 4 to 6 deg of code-0 phase error 40 ns later at every corner;
the whole-circuit bench at tt shows 15.7 deg (1.25 GHz range) and 7.8 deg (1.0625 GHz range)
between the code-0 phase 45 ns after en rises and the fully recovered phase.

Fixed: ctl now holds every bank, ctrim and range unit on (plates pulled to vss) through
power-down and for about 18 ns after en rises (14 ns at ff_hot, 27 ns at ss_cold), so the plates
stay at rest while the common mode falls, and releases them after; the plates' pull-downs turn
off after the switch, so the switch's channel charge drains to vss. The whole bench measures wake
against the fully recovered state (the code held from the operating point) and prints the
difference as wake_drift_deg: 0.11 to 0.34 deg at every corner and range, wake 19 to 34 ns.
bank_wake: 0.07 to 0.10 deg after the release, plates within 19 mV of rest.

Case 2: buffer offset moves rising and falling edges apart at a quadrant boundary
---------------------------------------------------------------------------------

Where: architecture section 5 (buf), section 7 (phase measurement), section 8 (buffer model).

An input offset of the limiting buffer moves the rising and the falling output edges in
opposite directions, the more so the smaller the tank amplitude (asin(offset/amplitude)). At the
off-centred slow corner, 5 mV against 25 mV pk moves each edge by about 11.5 deg at code 63 and
6 deg at code 64, so a sampler clocked on one edge sees the boundary step reverse, while
demodulation over whole cycles averages the two edges and reports the intended step. The plan
had no offset budget.

It held for the plan. The buffer now has a linear first stage followed by a second AC coupling,
which removes the first stage's offset (benches/buf_ampm.sp, nominal: with 5 mV at stage 1 and
25 mV pk in, the edges stay within 0.12 deg of each other at tt, ss_cold and ff_hot). With
mismatch at ss_cold (4 samples), the limiting stages after the coupling still move the edges
apart by up to 2.0 deg: that part is open and stands in the pending list (buf_edge_offset).
The rotation bench measures rising and falling edges apart at the four boundaries at tt
(edge_boundary_min, edge_boundary_max: 0.44 to 2.76 deg, within 0.01 to 3.5).
