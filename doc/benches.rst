Testbenches of vga_fine
=======================

The loop, codes, noise and settle benches are built and run on the schematic.
Each bench row of the specification stands in ``signoff/pending`` until its
deck runs on the extracted netlists. This note
fixes the rules that each deck must keep, so that a row can only pass for the
right reason.

Every deck sets ``set num_threads=1`` and uses fixed seeds. A transient deck
either runs at least 40 clock cycles before its first measured cycle, so that
the CMFB and the floating chain nodes have settled (design review R4), or
starts from an operating point close to its periodic state and is held by a
test to the 40-cycle deck that it replaced. Each transient deck takes its
samples by index on the grid of ``linearize`` and prints the time of every
sample beside it, and its script refuses a sample that lies more than half a
grid step from the instant it stands for.

codes
-----

Transient at 8 MS/s with one cycle per code and the input sign alternating
from cycle to cycle (+Vin, -Vin, 0.45 V differential), and a zero-input cycle
after code 0, after every 20th code and after code 171. The output is taken at
the end of phi2. The zero-input cycles give the output offset at their codes,
and the offset of every other code is interpolated linearly in code between
them. The gain of a code is its output less that offset, over its input. The
bench prints ``span_db``, ``step_min_db``, ``dnl_lsb`` and ``inl_lsb`` through
``clindb.linearity``.

The deck (benches/codes.sp, written by ``clindb stage`` from the code table)
has 190 cycles: 8 at code 0 from the start, 172 codes and 10 zero-input
cycles. Its operating point is the phi1 state (phi1 and phi1e are high at
t = 0), and a switch in the bench holds ``xdut.vcmfb`` on ``xdut.vbcm`` until
20 ns into the first phi1, so the common-mode loop starts near its own level.
In runs of 30 cycles at code 0 with signoff's model header at ss, the slowest
corner, made outside the repository, the output then lay within about 4 uV of
its final value after 8 cycles, against about 10 uV after 8 cycles from an
operating point with every phase low.

The input changes on the rising edge of phi2 and a new code is set on the
rising edge of phi1, so neither adds breakpoints. The deck writes the
differential input at the fall of phi1e and the differential output at the
start of the fall of phi2, while phi2 is still fully high, into
codes_samples.txt, headed by the last code. benches/codes.py reads that file
after each run, refuses a missing or extra cycle, an input of the wrong sign or
size, a zero-input cycle that reads more than 1 mV, a sample more than 250 ps
from its instant and any value that is not a number, drops the start cycles and
prints the figures. ``rshunt = 1e12`` gives every floating plate a DC path of
1 TOhm for the operating point, and the maximum step is 5 ns, because longer
steps misjudge the settling at the top codes by up to 0.09 dB.

The two-cycle deck that this one replaced (40 warm-up cycles from an operating
point with every phase low, then +Vin and -Vin at each code, the offset removed
by the difference) is kept as ``codes.reference_deck``.
test_one_cycle_bench_holds_to_the_two_cycle_bench holds the new deck to it
within 0.02 LSB in DNL and INL and 0.002 dB in span at tt, ss, ff and on
samples 1 and 2. The agreement on the other samples is given in
doc/vga_fine.rst.

loop
----

``vga_ota`` alone with a differential loop-gain probe. The differential DC path
goes through noiseless resistors, and a servo in the bench holds ``vcmfb``. It
prints ``dc_gain_db`` with the unity-gain frequency, the phase margin and the
operating point of every device.

noise
-----

benches/noise.sp runs the stage at code 171 in three steps, and benches/noise.py
turns what it writes into ``noise_samples.txt`` into the figures.

- The clock is placed so that phi2 is high at t = 0, so the operating point and
  .noise see the static phi2 state. Each output reaches its own summing node
  (``outp`` to ``xdut.xp``, the sense of the Ca feedback) through a source of
  vcmx - vcm and a 1 Gohm resistor with ``noisy=0``, ``xdut.vcmfb`` is driven
  through another 1 Gohm noiseless resistor by a servo at vbcm + 100 (Vout,cm -
  vcm), and every chain inner net of the array has 1 Tohm with ``noisy=0`` to
  ``vcm`` by hierarchical name.
- The run fails unless both outputs lie within 50 mV of ``vcm`` at the
  operating point, because an OTA left open at DC rails under mismatch and its
  .noise then reads low (second review, case 2).
- .noise of v(outp, outn) from 1 kHz to 10 GHz, 20 points a decade, gives the
  hold-phase noise. Below about 30 Hz the 1 Gohm paths set the noise gain, so
  the band starts at 1 kHz.
- A transient from the same state runs 2 warm-up cycles and 25 measured
  cycles at 8 MS/s. Each input is ``vcm`` plus its own trnoise source of rms 1
  scaled by k sqrt(T), with k = sqrt(k_B (Ca + Cx + Cp))/(Ca + Cx) at code 171
  with the unit at cap low and Cp the pair's gate and the node's differential
  wiring as in the settle deck, so the charge sampled on each summing node has
  the variance k_B T (Ca + Cx + Cp). trnoise draws a new point every half period
  and interpolates between points, so the clock is placed with a point a
  quarter of an edge into every fall of phi1e. A point exactly on the edge
  stops ngspice with a time step too small. The sampled part is the gain of the
  25 differential outputs at the end of phi2 on the sampled inputs, times the
  size, because trnoise draws differ from run to run. The gain spreads by about
  0.7 % at ss, far inside the margin of the noise rows. Both inputs are read at
  both trnoise points of every measured cycle, so the check of the input size
  still has 100 draws.
- The 140-cycle deck that this one replaced (40 warm-up and 100 measured
  cycles) is kept as ``noise.reference_deck``. The hold part must agree with it
  within 1e-6 and the sampled gain within four standard errors of the two fits
  together, at tt, ss and ff. In the 23 noise runs of the CI run of commit
  49e11a0, with the earlier deck, only the first transient cycle sat off the
  others, by about 0.4 sigma of the solver
  residual, so 2 warm-up cycles are kept.

The figure is ``out_mv_rms`` = sqrt(hold^2 + sampled^2). The script also prints
the two parts, the gain of the outputs on the sampled inputs, the input rms and
the offset of each output from ``vcm``. It fails on a value that is not a
number (a nan is a failed run), on a sampled input rms more than 30 % from its
size, which would show the points and the sampling instants apart, on a sample
more than 125 ps (half its grid) from its instant, and on a missing or garbled
line.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the
hold-phase part under-reads the closed switches (design review R7), by an
amount that differs between corners. The trnoise size is held to the analytic
kT/C and to .noise of an ideal resistor of the sampling switch's largest
on-resistance into the same capacitance (``test_trnoise_size_against_kt_over_c_and_a_resistor``),
and to a static .noise of the stage's own phi1 sampling network at code 171
(``test_trnoise_size_against_the_sampling_network``, doc/vga_fine.rst).
The fallback of the plan for a block that reads nan, which joins the extracted
``vga_ota`` and ``vga_caps`` with resistors for the closed switches, is not
built, because no corner or sample reads nan.

settle
------

benches/settle.sp runs the stage at codes 0 and 171 with a full-scale step of
each sign. The error is taken from the stage alone. From the opening of phi1e
to the end of phi2 no charge enters or leaves a summing node, so the output at
the end of the hold misses its final value by the charge that is still left on
the node's own capacitance. In differential terms

    error = (C_node dVx - C_gd dVd) / (Ca - Cx)

where dVx is the change of ``v(xdut.xp) - v(xdut.xn)`` and dVd the change of
the drains of the pair devices under ``xp`` and ``xn`` (``xdut.xota.dn`` and
``xdut.xota.dp``), both from the start of the fall of phi1e to the start of the
fall of phi2. Each is the half difference of the +Vin and -Vin cycles, so
offsets and the signal-independent part of the charge injection drop out. The
figure is the settling error against the charge that the summing nodes hold
once phi1e has opened. A signal-dependent charge that the phase edges leave on
the nodes as phi1e opens is a gain error of the stage, which the figure does not
hold and the gain of every code in the codes bench does.

- C_node holds every plate on the node (the bits and Ca parts that a code
  leaves out sit on ``vcm`` and still count), the whole gate capacitance of one
  pair device at tt from ``clindb ota`` (0.605 pF) and the wiring of the node
  in the differential half circuit, taken from the extracted vga_caps and
  vga_ota where ``make extract`` has written ``netlist/summing.json`` (503 fF
  to every other net and twice the 175 fF to the other node) and from the
  sizing's model before that (doc/sizing.rst, OTA budgets). C_gd is the pair
  device's gate-drain capacitance at tt (0.179 pF), whose charge moves as the
  drains follow the outputs. ``clindb stage`` writes beta = (Ca - Cx)/C_node
  and C_gd/(Ca - Cx) of each code into the deck (0.563 and 0.0527 at code 0,
  0.382 and 0.0778 at code 171).
- The summing nodes are read at the start of the fall of phi1e, while they still
  sit on ``vcmx``. Right after the switch opens they swing by about 2 mV for a
  nanosecond, and a reading there moved the figure at code 0 by 0.14 LSB
  between reltol = 3e-3 and 1e-4. The end-of-hold readings agree within 0.3 %
  between the two.
- ``error_lsb`` is the largest magnitude over both codes, and the first code on
  a tie, in LSB of 2 V/1024.

The stage sits beside an ideal copy, ``vga_fine_ideal``, which ``clindb stage``
writes from the same generator with the same array cell, switches and inverters
and the amplifier ``ideal_amp`` in place of ``vga_ota``. ``ideal_amp`` is a
transconductance into R parallel C (DC gain 1e6, one pole, 100 MHz
gain-bandwidth) with VCVS outputs at vcm plus and minus half of it, and
``vbcm`` tied to ``vcm``. Both take the same clocks, inputs and code lines, and
each has its own supply source. The copy is a cross-check and gates nothing
but its own settling.

- The copy must have settled. The run fails when its differential output moves
  by more than 0.05 LSB over the last 20 ns of the hold in either measured cycle
  (``ideal_drift_code0_lsb``, ``ideal_drift_code171_lsb``). A slow amplifier or
  a slow switch in the copy is refused this way
  (``test_slow_ideal_copy_is_refused``).
- The script also prints the stage less its copy (``copy_error_code0_lsb``,
  ``copy_error_code171_lsb``), which was the figure of the first version of this
  bench and holds the mismatch of two arrays on a sample, and the copy's own
  output against 1 V (``ideal_code0_lsb``, ``ideal_code171_lsb``).

The stimulus and the rest of the post-processing:

- The run starts from the phi1 operating point (phi1 and phi1e high at t = 0).
  For that point a servo on ``xdut.vcmfb`` puts the output common mode on
  ``vcm``, acting through 1 Gohm because a direct servo rings at ff, and lets
  go 20 ns into the first phi1. Holding ``vcmfb`` on ``vbcm`` instead leaves
  the output common mode 0.5 V high at ss, and code 0 then needs 14 cycles to
  come within 0.005 LSB. The copy's ``vcmfb`` is held on its own ``vbcm``
  source in the same way.
- 2 cycles at code 0, then four cycles at code 0 and four at code 171, 10 in
  all. The last two of each code are measured, +Vin and then -Vin. The input is
  full scale for the code, 1 V/G differential, so every hold is a step from 0
  to +-1 V differential.
- The 48-cycle deck that this one replaced (40 warm-up cycles from an operating
  point with every phase low) is kept as ``settle.reference_deck``. A test
  holds the new deck to it at tt, ss and ff, the error figures within
  0.005 LSB, the stage less its copy within 0.01 LSB and the power within
  0.5 %. In the runs of ``test_started_settle_deck_holds_to_the_reference_deck``
  on the schematic array the largest differences were 0.0002 LSB and 0.04 %.
- ``power_mw`` is the mean supply voltage times the mean current of the stage's
  ``vdd`` source over the eight cycles of the two codes. It includes the 10 uA into
  ``ibias`` and the own inverters, and not the power of the clock sources.
- The script refuses a missing or extra cycle, a code block that does not hold
  one code, inputs of the wrong sign or of unequal size, a stage or copy more
  than 2 % from full scale (the step was not full scale), a feedback factor or
  drain share that is out of range or differs between the two cycles of a code,
  any value or figure that is not a number and a supply current that is not a
  positive number.
- The deck prints the time of the input, the end-of-hold and the early copy
  reading of every cycle, and the script refuses one that lies more than half
  the 0.5 ns grid from its instant.
- The deck uses reltol = 3e-3, trtol = 40 and 1 ns steps, because the step sets
  the error left at the end of the hold. At ss, 2 ns steps read the error at
  code 171 5 % low against a run at reltol = 1e-4 and 0.5 ns steps, and 1 ns
  steps agree with it within 0.5 %. ``test_settling_error_holds_at_half_the_step``
  holds the figure at ss within 2 % of a run with 0.5 ns steps.

The deck also prints the phi2 output and summing-node common mode at the end of
the last cycle (design review R3).
