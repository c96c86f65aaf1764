.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met on the way, with fixes
.. ----------------------------------------------------------------------------

=====================
CITOB design notes
=====================

Each failure below was seen in a simulation of the named bench on the
schematic. The first figures come from hand runs of the op bench with ideal
20 kOhm resistors in place of citob_fb, before that block existed.

1 Operating point
=================

1.1 Folding sinks in triode
---------------------------

The first VCN diode (nfet_01v8, W 3 um, L 0.5 um) ran at nine times the
current density of the NMOS cascodes. At tt the folding nodes sat at 92 mV
against a sink VDSAT of 93 mV, so the sinks carried 25 uA in place of 30 uA.
The diode was made W 1 um, L 1 um. The folding nodes now sit at 187 to 242 mV
over the five corners (op bench, hand runs).

1.2 Load mirror in triode
-------------------------

With the first VCP diode (pfet_01v8, W 2 um, L 0.5 um) and LVT load devices of
W 20 um, L 2 um, the load devices had VSD of 0.14 V against a VDSAT of 0.23 V
at tt. The loads were widened to W 100 um, L 1 um (VDSAT near 0.09 V), the PMOS
cascodes to W 120 um, and the VCP diode to W 16 um, L 1 um.

1.3 Right PMOS cascode at ff_hot
--------------------------------

The output PMOS is LVT, and at ff_hot its VSG at rest falls to 0.30 V, so PG sits
within 0.3 V of VDD. With the cascode bias of 1.2, the right PMOS cascode had
VSD of 25 to 60 mV against a VDSAT of 74 to 92 mV at ff_hot. The stronger VCP
diode of 1.2 moved the cascode source up, and the cascode now keeps 55 mV of
margin there, while the load devices keep 44 mV at ss_cold.

1.4 Quiescent current
---------------------

With the P-stack copy of the output PMOS at 1/13 of it, the output pair drew
156 uA at tt. The copy was widened to 1/9 (W 22 um), which gives 117 uA at tt,
75 uA at ss_cold and 162 uA at ff_hot.

2 Sequencer in d_cosim
======================

2.1 Outputs unknown after a reset at time zero
----------------------------------------------

The first wrapper passed PD straight to the asynchronous reset. PD is high
from time zero, so the reset had no edge and every output stayed unknown, and
READY rose right after the first release in the wake bench. The wrapper now
takes its first input sample at 1 ps, which gives the reset its edge.

2.2 Double clocking through the bridge
--------------------------------------

The adc_bridge reports an unknown level between its thresholds, so a clock
edge reached the flops as 0 to unknown to 1 and could clock them twice. The
wrapper holds each input's last known level while the bridge reports unknown.

2.3 One transient per deck
--------------------------

A second tran in a deck with d_cosim hangs ngspice, because Icarus can't be
restarted. The wake bench therefore runs both input levels in one transient,
with a power-down between the two wakes.
