.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=======================
Dintaf design notes
=======================

Each note below records a failure met while the first transistor-level
macro was brought up, its cause and the fix that is now in the design.
Figures come from scratch ngspice runs on the schematic netlists unless a
bench is named.

1 Transconductor cell
=====================

1.1 Common mode latched at a rail
---------------------------------
The first cell's output common mode sat at a rail and its cmfb output was
saturated. The folded cascode's top current sources had a different L
from the vbp mirror unit, so they carried a current the cmc share could
not balance. The sources are now seven units of exactly the unit's W/L
(8 um / 2 um each).

1.2 Singular matrix from rppd
-----------------------------
The first cmfb netlist would not converge. The rppd symbol's default body
net, sub!, is a floating node in ngspice. Every rppd now has its body on
vss.

1.3 Master locking below the slave's cutoff
-------------------------------------------
With the master and slave capacitors scaled from the prototype alone, an
ac run with the tuning current held at 6 uA put the master's 90 degree
point at 2.065 MHz while the slave's gain at 2 MHz was -2.26 dB. Locked,
the slave would then land near -2.7 dB, 0.3 dB off the centre of the gain
row. The cause is the cells' excess phase (mostly the triode V_B
resistance with the quad gate capacitance) and node losses, which act
differently in a Q = 1 biquad and in the ladder. The master capacitors
are centred at the typical corner with simulated values, as planned for
systematic errors.
