The clamp reference drew its whole current through power-down
================================================================

Seen in ``power`` at ff_hot (schematic clamp reference, readout core extracted) once the bench
counted a 320th of the clamp reference's supply current, its pin current included, in the
power-down current of a column: 114.2 nA against the specification's 100 nA, of which 59.1 nA came
from the slice, its array and its legs and 55.1 nA from the clamp reference.

Cause: clamp_reference was sized for an edge's load on vclamp, four replica units at 4 uA each and
a 16 uA sink, and had no power-down, so it carried about 17 uA through every power-down, 53 to 55 nA
for each of the edge's 320 columns at every corner. The power bench had fed it from a supply that
counted in neither power figure, as a reference that the array shares.

Fix: clamp_reference has a pd input, driven by the array's pd. An inverter holds the replicas' gates
at vdd while pd is low and at vss while it is high. The sink mirror stays biased from its 1 uA pin,
so in power-down the sink holds vclamp at vss and the reference draws its pin current and leakage
alone. At release the replicas pull vclamp up with their gates at vdd and the sink brings it to its
level well before the first reset sample. ``power`` then gives 62.3 nA at ff_hot, 3.3 nA of it from
the clamp reference, and ``eclipse``, which now starts the reference from power-down, puts vclamp at
the first reset-sample opening after the wake within 0.073 mV of the same opening three lines later
(``signoff sim`` at commit fe98a9c).
