Reference refused at ff_hot for photodiode dark current
=======================================================

Seen in ``readout`` at ff_hot (schematic). The settling script refused the signal-sample reference,
which moved 0.66 mV in the 0.72 us before its opening against a 0.05 mV limit. The kit photodiode
leaks 43 pA at 85 C and 1.5 V (10 x 10 um), which moves the pixel by about 0.9 mV/us, so no reference
can stay still at that corner.

Cause: the stillness rule assumed a still source. The reference had settled, and was following its
own photodiode.

Fix: for each reference the bench names the photodiode it follows (``--tracks``). Where that
photodiode moved by more than the allowed motion, the script fitted the reference against it over the
window and judged the remainder. A reference that ramps at 1 mV/us against a still photodiode is
still refused (``tests/test_measure_settling.py``).

The fit's slope was free, so it also took out a ramp of the reference's own that ran alongside a
moving photodiode. The script now takes the photodiode out at the photodiode-to-column gain that the
bench measures in the same run (``--gain``, between the line's two openings), so any ramp of the
reference's own counts in full, and a leaking source with a ramp of its own is refused in the tests.
