Testbenches of vga_fine
=======================

The loop and codes benches are built and run on the schematic. The noise and
settle benches are not built yet. Each bench row of the specification stands
in ``signoff/pending`` until its deck runs on the extracted netlists. This note
fixes the rules that each deck must keep, so that a row can only pass for the
right reason.

Every deck sets ``set num_threads=1``, uses fixed seeds and runs at least 40
clock cycles before its first measured cycle, so that the CMFB and the floating
chain nodes have settled (design review R4).

codes
-----

Transient at 8 MS/s, two cycles per code (+Vin and then -Vin, 0.45 V
differential), with the output taken at the end of phi2 and the offset removed
by the difference. It prints ``span_db``, ``step_min_db``, ``dnl_lsb`` and
``inl_lsb`` through ``clindb.linearity``, and the post-processing must refuse a
code that is missing or a cycle from the warm-up.

The deck (benches/codes.sp, written by ``clindb stage`` from the code table)
holds code 0 for the 40 warm-up cycles and then steps through codes 0 to 171.
The input changes sign on the rising edge of phi2 and a new code is set on the
rising edge of phi1, so neither adds breakpoints. The deck writes the
differential input at the fall of phi1e and the differential output 0.5 ns
before phi2 starts to fall into codes_samples.txt, headed by the last code.
benches/codes.py reads that file after each run, refuses a missing or extra
cycle, an input of the wrong sign or size and any value that is not a number,
drops the warm-up cycles and prints the figures. The operating point starts
from ``rshunt = 1e12``, which gives every floating plate a DC path of 1 TOhm,
and the maximum step is 5 ns, because longer steps misjudge the settling at the
top codes by up to 0.09 dB.

loop
----

``vga_ota`` alone with a differential loop-gain probe. The differential DC path
goes through noiseless resistors, and a servo in the bench holds ``vcmfb``. It
prints ``dc_gain_db`` with the unity-gain frequency, the phase margin and the
operating point of every device.

noise
-----

.noise in the static phi2 state at code 171, plus the sampled kT/C from trnoise
sources at the inputs. The bench must close the differential DC loop from the
outputs to the summing nodes through noiseless resistors and servo ``vcmfb``.
A run fails unless both outputs lie within 50 mV of ``vcm``, because an OTA left
in open loop at DC rails under mismatch and its .noise then reads low (second
review, case 2). The trnoise sources are sized from kT/C and checked against the
analytic value and against .noise of an ideal resistor into the same capacitor
(design review R7).

settle
------

Transient at 8 MS/s at codes 0 and 171 with a full-scale step. The settled
reference must come from the same extracted capacitors and switches with an
ideal amplifier (gain 1e6) in place of the OTA, and the error is half the
difference between the positive and negative full-scale outputs, which removes
offset. A reference deck at 1 MS/s with the same OTA would carry the same
static error 1/(beta A) and subtract it away, and at code 171 (beta = 0.47) an
OTA of 66 dB alone leaves 0.55 LSB (second review, case 1). The bench also
prints the power from the mean supply current and the phi2 output and
summing-node common mode.
