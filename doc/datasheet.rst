zebcolumn datasheet
===================

zebcolumn is a column read-out for rolling-shutter 3T image sensors in SKY130, for one supply of
1.62 to 1.98 V and -20 to 85 C. One slice serves one column. The pixel's source follower drives the
column line against a current-sink load. Two transmission-gate sample-and-holds take the pixel's
signal level and, after the pixel is reset, its reset level onto 1 pF MIM capacitors. Two PMOS
source followers, each with its bulk tied to its source, buffer the holds into the next stage. The
difference of their outputs, out_rst minus out_sig, is the double-sampled output, which removes the
pixel's and the column's offsets but not the photodiode's reset kT/C. A resistor-string test-level
generator can drive the column line in place of a pixel, and a SystemVerilog sequencer makes every
phase from a 50 MHz clock.

The deliverables are the slice (``spice/zebcolumn.spice``) with its leaf cells in ``xschem/``, the
drawn readout core (``layout/readout_core.tcl``), the reference 3T pixel (``xschem/pixel3t.sch``),
the sequencer (``rtl/sequencer.sv``) and the column model (``zebcolumn/model.py``).

Pins
----

.. list-table:: Column slice (zebcolumn)
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - col
     - analog
     - Column line. The pixels' row selects and the array's wire connect here.
   * - shs, shr
     - input
     - Signal and reset sample clocks. High tracks, the fall takes the sample.
   * - pd
     - input
     - Power-down of the follower bias. High turns both followers off and opens ibias_p.
   * - load_pd
     - input
     - Power-down of the column load. High turns the sinks off and opens ibias_n.
   * - ae_en
     - input
     - Enable of the anti-eclipse clamp. High from two clocks after the flush slot to one clock
       after the reset sample opens, in normal lines only.
   * - flush
     - input
     - Flush of the row reset. High pulls vrd to the flush level and sinks tens of microamps from
       col. Low holds vrd at vdd.
   * - vrd
     - analog
     - Reset-drain line of the column, to every pixel's reset drain. At vdd while flush is low,
       power-down included.
   * - test_en
     - input
     - Connects the test-level string to col and its top to ref_hi.
   * - tap0 to tap7
     - input
     - One-hot tap select of the test-level string, tap0 at ref_lo and tap7 at ref_hi.
   * - ibias_n
     - bias
     - Column load reference, 1 uA into the pin. The load sinks five times this from col. Open
       while load_pd is high.
   * - ibias_p
     - bias
     - Follower bias, 4 uA drawn out of the pin. Each follower carries twice this. Open while pd is
       high.
   * - vclamp
     - bias
     - Clamp level from clamp_reference, one line shared by every slice of an array edge. At vss
       in power-down.
   * - ref_hi, ref_lo
     - analog
     - Ends of the test-level string.
   * - out_sig, out_rst
     - output
     - Follower outputs of the signal and reset holds.
   * - vdd, vss
     - supply
     - Supply and ground.

.. list-table:: Reference pixel (pixel3t)
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - diode
     - analog
     - Photodiode node, the gate of the source follower. The photodiode itself is a bench model.
   * - rst
     - input
     - Reset through an nfet_01v8_lvt from vrd.
   * - sel
     - input
     - Row select between the follower's source and col.
   * - col
     - analog
     - Column line.
   * - vrd
     - analog
     - Reset drain, on the column's vrd line.
   * - vdd, vss
     - supply
     - Supply of the source follower, and ground.

.. list-table:: Clamp reference (clamp_reference), one per array edge
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - ibias
     - bias
     - Reference, 1 uA into the pin, in power-down too. Sixteen times this flows through the four
       replica units while pd is low.
   * - pd
     - input
     - Power-down, from the array's pd. High turns the replicas off, and the sink then holds vclamp
       at vss.
   * - vclamp
     - output
     - Clamp level for the vclamp pins of an edge's 320 slices, held by 10 pF of MIM.
   * - vdd, vss
     - supply
     - Supply and ground.

.. list-table:: Sequencer (sequencer)
   :header-rows: 1
   :widths: 22 10 68

   * - Port or parameter
     - Type
     - Function
   * - clk
     - input
     - 50 MHz clock.
   * - rst_n
     - input
     - Asynchronous reset, active low. Every output is known after reset.
   * - run
     - input
     - Starts reading lines. Once lines run, a change acts only at the end of a line's hold.
   * - test_mode
     - input
     - Reads the eight test levels in place of pixels. A change acts only at the end of a line's hold.
   * - reset_mode
     - input
     - Low for flush mode, high for soft mode. Taken only when run rises, so a frame never mixes
       the two modes.
   * - pd, load_pd, test_en
     - output
     - To the slice pins of the same name.
   * - sel, rst
     - output
     - Row selects and row resets, ROWS bits each.
   * - shs, shr, ae_en, flush, tap
     - output
     - To the slice pins of the same name, tap as eight bits. flush stays low in soft mode.
   * - ROWS
     - parameter
     - Rows read in turn (default 4).
   * - GAP_CYCLES, SAMPLE_CYCLES, RESET_CYCLES
     - parameter
     - Phase lengths in clock cycles (defaults 2, 50 and 25).
   * - FLUSH_CYCLES
     - parameter
     - Flush slot at the start of each row reset (default 5), below RESET_CYCLES.
   * - HOLD_CYCLES
     - parameter
     - Hold after the reset sample (default 1000).
   * - WAKE_CYCLES
     - parameter
     - Cycles from a fall of pd or load_pd to the first opening of shs (default 100).

The sequencer's outputs reach the slice and the pixels through sky130_fd_sc_hd buffers.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     - one supply for the slice, pixels and buffers
   * - Temperature
     - -20 to 85 C
     -
   * - ibias_n
     - 1 uA
     - from an external reference, which may stay on in power-down; for an array edge see
       Power-down with references that stay on
   * - ibias_p
     - 4 uA
     - from an external reference, which may stay on in power-down; for an array edge see
       Power-down with references that stay on
   * - clamp_reference ibias
     - 1 uA
     - one reference per array edge, 17 uA drawn from vdd in all while pd is low, the pin current
       and leakage alone in power-down
   * - Clock
     - 50 MHz
     - 20 ns cycle
   * - Column load of the array
     - 479 off row selects and 1.4 pF of wire
     - a 480-row column of 15 um pixels, 5.7 to 6.3 pF with the hold from the model's block run in
       the CI run of ea5da25
   * - Output load
     - a transmission gate onto 1 pF MIM per output
     - the next stage, closed during the hold
   * - Test references
     - 100 and 190 mV below the dark column level
     - inside the column's signal range at every corner

A line starts with one clock in which every row select is off. The row select then rises, and one
clock later the 1 us signal sample (shs) begins. A 40 ns gap, the 0.5 us row reset, another 40 ns gap
and the 1 us reset sample (shr) follow. In flush mode, the default, flush is high for the first
0.1 us of the row reset. The holds then keep both samples while the next stage reads
them, with the row still selected so that the column sits at the pixel's reset level. ae_en rises
two clocks after the flush slot and falls one clock after the reset sample opens, so the anti-eclipse
clamp is enabled through the soft part of the reset and the reset sample of every normal line. In
test mode
the column load is off, every row select is low, and line k samples tap k on shs and tap 7 on shr, so
that level k is the output for V(tap7) - V(tap k). Tap k stays on one clock past the opening of shs,
and one clock with every tap off separates it from tap 7. After any fall of pd or load_pd the first
shs opens WAKE_CYCLES later.

Electrical characteristics
--------------------------

Unless noted, figures are from the run of ``.ci/run`` on a clean clone of commit ea5da25, in flush
mode. The wake and power-down figures are from ``signoff sim`` runs at fe98a9c, where the clamp
reference powers down with the array. They are simulated with the readout core extracted from its
layout (capacitance only) and the pixel, column load, test levels, clamp, clamp reference, bias
switch and reset drain on the schematic with estimated wire loads, with the sequencer in the loop
where the bench has it. ibias_n and ibias_p come from mirror legs of 1 uA and 4 uA, and each output
drives the next stage. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Double-sampled output against its settled value, 1 us windows (mV)
     - 0.313
     - 0.265
     - 0.360
     - 1.0
     - transistors, core extracted
   * - Acquisition error of each sample, 1 us window (mV)
     - 0.180
     - 0.140
     - 0.130
     - 1.0
     - transistors, core extracted
   * - Acquisition error of the core alone (mV)
     - 0.168
     - 0.072
     - 0.118
     - 1.0
     - transistors, core extracted
   * - Droop over a 20 us hold (mV)
     -
     -
     - 0.016
     - 1.0
     - transistors, core extracted
   * - Offset sigma of the double-sampled output, 30 samples (mV)
     - 1.43
     -
     -
     - 4.0
     - transistors, core extracted
   * - INL over 250 mV, share of the range (%)
     - 0.043
     - 0.144
     - 0.206
     - 0.5
     - transistors, core extracted
   * - Wake error, first sample 2 us after pd falls (mV)
     - 0.0010
     - 0.0004
     - 0.2659
     - 1.0
     - transistors, core extracted
   * - Wake error, first sample 1 us after pd falls (mV)
     - 0.0083
     - 0.0122
     - 0.2723
     - 1.0 (stretch)
     - transistors, core extracted
   * - Test levels, largest distance from the line through the end levels (mV)
     - 0.074
     - 0.176
     - 0.185
     - 2.0
     - transistors, core extracted
   * - Active power per column (uW)
     - 52.0
     -
     -
     - 100
     - transistors, core extracted
   * - Power-down current per column (nA)
     -
     -
     - 59.0
     - 100
     - transistors, core extracted
   * - Power-down current per column with a 320th of the clamp reference (nA)
     -
     -
     - 62.3
     - 100
     - transistors, core extracted
   * - Read noise without photodiode reset noise (uV rms)
     - 203
     - 166
     - 243
     - 300 (stretch)
     - estimate from .noise, core extracted
   * - Model against transistors, mid-scale output (mV)
     - 0.028
     - 0.113
     - 0.071
     - 2.0
     - model against transistors, core extracted
   * - Gain, photodiode to double-sampled output
     - 0.863
     - 0.852
     - 0.862
     -
     - model
   * - Pedestal of the signal hold at mid-scale (mV)
     - -0.48
     - -0.45
     - -0.29
     -
     - model
   * - Hold kT/C at the double-sampled output (uV rms)
     - 87
     - 76
     - 101
     -
     - model
   * - Column slew at the bottom of the range (V/us)
     - 0.70
     - 0.64
     - 0.77
     -
     - model
   * - Hold capacitance (pF)
     - 1.07
     - 1.21
     - 0.95
     -
     - block run, core extracted
   * - Sample switch on-resistance at mid-scale (kOhm)
     - 2.35
     - 1.59
     - 3.36
     -
     - block run, core extracted
   * - Column capacitance of a 480-row array (pF)
     - 6.00
     - 6.29
     - 5.67
     -
     - block run, schematic
   * - INL over 256 levels (%)
     - 0.039
     - 0.159
     - 0.577
     - 0.5
     - model, ``make model-records`` at 15b0000
   * - Sequencer setup slack, worst of slow and fast, 5 % derate (ns)
     - 9.850
     -
     -
     - at least 0
     - routed sky130hd layout
   * - Sequencer hold slack, worst of slow and fast, 5 % derate (ns)
     - 0.119
     -
     -
     - at least 0
     - routed sky130hd layout
   * - Sequencer routing and DRC violations
     - 0
     -
     -
     - 0
     - routed sky130hd layout

The model's figures are printed by the ``model`` bench at each corner from block runs of the same
corner. Its INL over 256 levels agrees with the transistors' nine levels at tt and ss_cold. At ff_hot
the model bows by 0.58 % over 0 to 250 mV below the dark level. The inl bench's lines start about
60 mV from the dark level there and miss the bow. Over the part of the range nearest the dark level
the read-out fails the 0.5 % limit at ff and 85 C, because the row select, with its gate at vdd, has
the least overdrive where the flushed reset level puts the column. The records were made at
15b0000, whose circuits and benches are those of ea5da25.

The read noise is an estimate from .noise of the tracking state at the next stage's sample, taken for
two uncorrelated samples, since ngspice has no periodic noise analysis. It is read at the next
stage's capacitor, so it holds the next stage's own kT/C, and the model's noise budget counts that
term too. It also holds the noise of the bench's bias legs, which the model's budget leaves out. The
noise bench prints that part, the total against the same circuit with noiseless currents on both
pins, and the share of it that comes from the legs' reference diodes, the total against the same
circuit with those diodes' noise shorted at their gates. Each part is the root of the difference of
squares.

.. list-table::
   :header-rows: 1

   * - Read noise (uV rms, estimate from .noise)
     - tt
     - ss_cold
     - ff_hot
   * - Total
     - 203
     - 166
     - 243
   * - Entering through the bias pins
     - 108
     - 87
     - 129
   * - From the shared reference, row noise
     - 67
     - 56
     - 79

In an array one reference feeds every column's legs, so its part appears in every column of a row
alike. That is row noise, seen as horizontal banding, and the eye finds it at a fraction of the
random noise, so the reference that an array puts on ibias_n and ibias_p should be filtered or made
quieter than the bench's. The part that comes through ibias_p moves both followers alike and would
cancel in the double-sampled output, which the estimate for two uncorrelated samples does not credit.
These figures are from the run of ``.ci/run`` on a clean clone of commit ea5da25. The sequencer's bench (0 failed
checks) and reset test (no unknown output in eight parameter sets) pass in the same run.

Anti-eclipse clamp
------------------

A pixel lit so brightly that its photodiode falls through the reset sample would lose its reset
level before shr opens, and its double-sampled output would fall toward zero. While ae_en is high
the clamp, a copy of the pixel follower and row select with its gate on vclamp, holds col at about
one follower Vgs below vclamp. The clamp's switch sits at its source, where the pixel's select sits,
so the clamp's drain stays at vdd, and while ae_en is low its channel is parted from the column. A
flushed or eclipsed column then draws no charge from vclamp. clamp_reference sets vclamp from four
replicas of the pixel's reset device that carry 4 uA each, about a thousand times the current
density at the end of a soft reset, so that vclamp sits about 6.5 n vt below the soft-reset level
and follows it over process and supply. A normal reset sample then sits far enough above the clamped
level that the clamp carries a negligible share of the load, and that distance grows with
temperature as the clamp's subthreshold share asks. The pixel follower is 20/0.5, which keeps the
clamped level a full-scale output above the eclipsed pixel's own signal sample at ss_cold.

vclamp is one line for a whole edge of the array, 320 slices of a 640 x 480 array, and every slice
couples charge onto it through its clamp. clamp_reference is sized for that load. Its 16 uA sink
and 10 pF of MIM bring vclamp back within a tenth of a millivolt of its level before the reset
sample opens, with every other column dark and with most of the edge eclipsed. The eclipse bench
carries the edge besides the three columns under test: 159 clamps whose columns are eclipsed in
every line and 160 whose columns are dark but for the measured line, each group made of kit devices
with its pixels, load, reset drain and column capacitance.

clamp_reference powers down with the array. While pd is high an inverter holds the replicas' gates
at vss, and the sink, whose mirror stays biased from the 1 uA pin, holds vclamp at vss, so the
reference draws its pin current and leakage alone. When pd falls the replicas pull vclamp up with
their gates at vdd, and the sink settles it at its level well before the first reset sample. The
eclipse bench starts the reference from the operating point of a long power-down and releases it
1 us before the signal sample of its first line opens, as the 1 us wake does. That line has the same
image as the fourth, so vclamp at the two reset-sample openings is compared. The power and wake
benches power the reference down with their column, and the other benches keep it on.

The ``eclipse`` bench reads three columns side by side. In one, a pixel is lit at 100 nA through its
whole line. In another, a pixel is driven far past the range in its frame and kept dark in its line.
The third reads a full-scale pixel, whose output scaled to a 250 mV photodiode swing is the
full-scale output of that corner, and whose reset sample is the lowest normal reset level, the
reset after a full-scale frame. Each column then reads a dark pixel.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Output of the pixel lit through its line (mV)
     - 437.2
     - 240.6
     - 499.6
     -
   * - Output of the saturated pixel (mV)
     - 686.1
     - 445.6
     - 802.6
     -
   * - Full-scale output (mV)
     - 215.7
     - 213.0
     - 214.7
     -
   * - Smaller of the two outputs over full scale
     - 2.03
     - 1.13
     - 2.33
     - at least 1.0
   * - Dark line after either, against the same line after full scale (mV)
     - 0.097
     - 0.024
     - 0.107
     - 1.0
   * - Clamp current at the lowest normal reset sample (nA)
     - 1.52
     - 2.21
     - 1.11
     -
   * - Clamp current over the load current (%)
     - 0.030
     - 0.045
     - 0.021
     - 0.15
   * - vclamp at the reset-sample opening against the end of the line before, every other column
       dark (mV)
     - -0.080
     - -0.054
     - -0.071
     -
   * - vclamp at the reset-sample opening against the end of the line before, wide eclipse (mV)
     - -0.080
     - -0.052
     - -0.063
     -
   * - vclamp at the first reset-sample opening after a wake, against the same opening three lines
       later (mV)
     - 0.073
     - 0.067
     - 0.073
     - 2.0

These figures are from ``signoff sim`` runs of the eclipse bench at fe98a9c (schematic pixel, clamp
and clamp reference, readout core extracted), with an edge's load on vclamp. The rows with a limit
are judged as the project's own rows eclipse, after_saturated, clamp_share and clamp_wake. The kit
photodiode model does not converge in forward bias, so the bench's light on the two bright pixels
fades out over the last 100 mV above ground, where silicon would take it in the junction's forward
conduction.

The eclipse and power benches were also run once at the seven crossings of ``make crossings``
(``signoff sim crossings/zebcolumn.toml eclipse power`` at each, circuits of 456a7c6, outside CI), and
every row was met there. These runs came before the flushed reset, the clamp's redesign for an
array edge and the clamp reference's power-down, and were not made again with them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Smaller output over full scale
     - Line after (mV)
     - Clamp share (%)
     - Power-down current (nA)
   * - ss_cold
     - 1.13
     - 0.013
     - 0.052
     - 1.3
   * - ff_hot_1v62
     - 2.02
     - 0.057
     - 0.056
     - 23.0
   * - sf_cold
     - 1.86
     - 0.026
     - 0.046
     - 1.4
   * - fs_hot_1v62
     - 1.41
     - 0.041
     - 0.058
     - 18.2
   * - fs_hot_1v98
     - 1.74
     - 0.042
     - 0.042
     - 27.0
   * - ss_cold_rc_low
     - 1.13
     - 0.024
     - 0.052
     - 1.4
   * - ff_hot_rc_high
     - 2.16
     - 0.063
     - 0.039
     - 39.9

Power-down with references that stay on
---------------------------------------

In power-down the slice opens both bias pins. load_pd opens ibias_n through a transmission gate
while it holds the mirror gate at vss, and pd opens ibias_p through a second one while the core
holds vbp at vdd. A reference leg that stays on then sees an open pin and carries only leakage, so
the array's bias generator need not power down. The power-down and wake figures are for one
column's legs. When power-down is released, every leg of an array edge leaves its rail at once and
pulls the shared reference's gates. For an array the wake row therefore holds only with short legs
on a stiff reference, such as unit legs of W=8 L=2 (one for ibias_n, four for ibias_p) on ten like
diodes at 1 uA each per polarity. A single diode per polarity fails the wake row, and so do the
benches' 4/8 and 8/16 legs, even on ten diodes. The benches feed each pin from a mirror leg of
their own, a pfet leg into ibias_n and an nfet leg out of ibias_p, each mirrored from a fixed
current, and the power figures count the legs but not the reference diodes, which the whole array
shares. In power-down reset_drain holds vrd at vdd, and the array's photodiodes draw their dark
current from it through their off reset devices, about 42 pA each at ff_hot. The power bench starts
the other 479 photodiodes of the column at that steady level, about 0.09 V, so the power-down current
of 59.0 nA at ff_hot counts about 20 nA of the array's dark current besides the slice's own
leakage and the bias legs.

clamp_reference, one per array edge, draws 17 uA while pd is low and powers down with the array,
after which it draws its 1 uA pin current and leakage alone. The power bench feeds it from a supply
of its own and gives a 320th of that supply current, pin current included, as each column's share. A
column then draws 62.3 nA in power-down at ff_hot, 3.3 nA of it for the clamp reference, and the
clamp reference adds 0.098 uW to the active power at tt. These figures are from ``signoff sim`` runs
of the power bench at fe98a9c.

Flushed reset
-------------

The pixel's reset drain sits on the column's vrd line rather than on vdd. A plain soft reset leaves a
level that depends on where the reset starts, so a pixel reset from a bright frame comes back below
a dark one and the next frame reads part of the shortfall as signal (image lag). In flush mode, the
sequencer's default, flush is high for the first 0.1 us of every row reset. reset_drain then pulls
vrd to one lvt threshold below vdd, where the reset device conducts hard and sets every pixel of the
row to the same level, and it sinks tens of microamps from col, which brings the column to the
follower's level from any line before. vrd then returns to vdd, and the remaining 0.4 us is a soft
reset from that common start. The column has to be brought down as well, because its rise after the
flush couples into the photodiode through the follower's gate, and a column left at its last level
would carry the last frame into the reset (see the note on the flush of the reset drains alone).
ae_en rises two clocks after the flush slot, since the column then sits below the clamp's level.
Soft mode (reset_mode high) holds vrd at vdd and leaves the column alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Image lag, flush mode (%)
     - 0.0036
     - 0.0200
     - 0.0057
     - 0.5
   * - Image lag, soft mode (%)
     - 7.04
     - 4.91
     - 9.64
     -
   * - Flush level on vrd (V)
     - 1.006
     - 0.783
     - 1.243
     -
   * - vrd back within 1 mV of vdd after the flush slot (ns)
     - 6.0
     - 8.0
     - 5.2
     -

The ``lag`` bench reads three dark frames, one bright frame with a 250 mV photodiode swing and one
dark frame, on 4.62 us lines, and gives the size of the dark frame's output after the bright one as
a share of the bright frame's output, both taken against a pixel that stays dark. It reads a flushed
pair and a soft pair of columns side by side. vrd carries the array's load, the other 479 rows' off
reset devices facing their photodiodes and 1.4 pF of wire. These figures are from the run of
``.ci/run`` on a clean clone of commit ea5da25 (reference pixel and reset_drain on the schematic,
readout core extracted), and the flush mode's lag is judged as the project's own row lag. The soft
reset's lag grows with the number of dark frames ahead of the bright one, since a dark pixel's
soft-reset level creeps up from frame to frame. Both pairs take the photocurrent that gives the
flushed pixel a 250 mV swing. The soft pixel's bright frame then reads 173.6 mV at tt, less than the
flushed pixel's 215.5 mV by its own reset's shortfall, which is why its lag reads higher than the
5.47 % of the soft-only bench at 456a7c6, where the photocurrent was set on the soft pixel itself.

The flush costs a little power. While flush is high, about 0.1 mA flows from vdd through the level
device and the pull-down, and tens of microamps through the pixel follower into the column sink.
On the benches' 4.62 us lines this adds about 5 uW to the active power at tt, and about 1 uW on a
line with the 20 us hold. The flush level lies well above ground, so the off reset devices of the
rows that integrate do not conduct from their photodiodes into vrd during a flush.

Curves
------

The curves are drawn by ``make datasheet-plots`` (generator ``zebcolumn/datasheet_plots.py``) from
runs of the readout, inl, wake, testmode and model benches at three corners at commit 15b0000, whose
circuits and benches are those of ea5da25, with the readout core extracted and the other blocks on
the schematic. The model curves come
from the model bench of the same runs.

Each follower output in its 1 us sample window, on the bright line of the readout bench at tt, against
the value just before its switch opens. The signal sample, which follows the column down from the
previous line's dark level, is within 1 mV of its settled value about 0.72 us after the switch closes.

.. image:: datasheet_settling.png
   :alt: follower outputs settling in their sample windows

INL against the photodiode swing, as a share of the output span, for the nine lines of the inl bench
(transistors) and the model over 256 levels. At ff_hot the photodiodes' dark current adds to every
line, so the transistors' swings run from about 60 to 330 mV, while the model's run from 0 to 250 mV
below the dark level. There the model bows by up to 0.58 % near 85 mV of swing, where the transistor
points bow by about 0.2 %. The difference is that part of the range, where the read-out fails the
limit at ff and 85 C.

.. image:: datasheet_inl.png
   :alt: INL against photodiode swing

Both bias nodes after power-down is released in the wake bench. The dashed line is the first sample's
opening 2 us after the release.

.. image:: datasheet_wake.png
   :alt: bias nodes after power-down

The eight test levels of the testmode bench, as double-sampled outputs.

.. image:: datasheet_test_levels.png
   :alt: test levels

Layout
------

The readout core (both sample-and-holds, both followers with their current sources, the bias diode and
the power-down switch) is 80.8 x 93.2 um. The eight 250 fF MIM units of the two holds form a
common-centroid 2 x 4 array, each follower is split into halves placed A B B A with dummies, the
current-source units and the bias diode share one common-centroid row, and grounded metal shields
the hold nodes from each other, the clocks and the outputs. It passes DRC in the Magic and KLayout
decks and LVS against its schematic. Antenna rules are not run, and density rules are not run on the
core.

.. image:: readout_core_layout.png
   :alt: readout_core layout

Later work
----------

Two extensions are planned and are not part of this IP. A pinned-photodiode 4T pixel would allow
true correlated double sampling, which cancels the photodiode's reset noise that this 3T read-out
keeps. A column single-slope converter would digitise the double-sampled output behind these
followers.
