Wake refused its reference once the bias switch loaded pd
=========================================================

Seen in ``wake`` at tt and ss_cold (extracted core), with the first drawing of the ibias_p series
switch. The wake script gave no figure and refused the reference column, whose pd fell 22.0000 us
before its sample, less than the 22 us it asks for.

Cause: the reference's release and its first sample are exactly 22 us apart at the sequencer, so the
check is met only by the difference between the buffered edges of pd and shs. Before the switch, pd
fell 6.7 ps ahead of the opening of shs at tt, 9.3 ps at ss_cold and 5.2 ps at ff_hot. The first
switch drove the gate of its 8/0.5 pfet (about 35 fF) and its inverter straight from pd, which
delayed the fall of pd by about 32 ps at tt.

Fix: pd now drives one small inverter (0.42/0.5 over 0.42/0.15), which drives the nfet's gate and a
second inverter for the pfet's gate. pd then falls 2.7 ps ahead of the opening at tt, 4.1 ps at
ss_cold and 1.7 ps at ff_hot, and wake gives its figures at every corner. The margin is still set by
the bench and stays a few picoseconds, so any further gate on pd brings the refusal back.
