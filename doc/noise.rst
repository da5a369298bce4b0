Transient-noise testbench
=========================

The ``noise`` testbench checks that a transient with noise sources reproduces
the squarer's output noise as ``.noise`` computes it, the way the thesis on a
non-coherent low-power UWB receiver front-end takes the squarer's output noise
from a transient-noise run (chapter 3, Noise simulation). ngspice adds no
device noise to a transient, so we size two ``trnoise`` current sources from
``.noise`` and drive the transient with them. The figure ``psd_error_db`` is
the magnitude of the difference in band power between a Welch estimate of the
transient's output PSD and ``.noise`` over the same band. The stretch row
``noise_psd`` asks for 1 dB at most.

The bench (``benches/noise.sch``) has the source halves at 0 V behind their
50 ohm, 1 pF on each output and IBIAS from its 10 uA source on the rail VREF,
as in the other benches. ``ITRP`` and ``ITRN`` push a trnoise current into
OUTP and OUTN. They are independent, so their noise is uncorrelated.


Method
------

Nearly all output noise reaches the output as current into OUTP and OUTN.
The drain noise of M1 to M4 and the loads' noise enter there directly, and
the noise at the gates enters through the quad's gm. Everything then sees the
same output transfer. The control block therefore does the following in one
ngspice run.

1. ``noise v(outp,outn) itrp oct 8 fmin fmax`` gives the output density
   S_out(f) and, in ``noise2``, the band power P_noise (``onoise_total``
   squared) over exactly the band.
2. ``ac`` on the same grid, with 1 A AC in ``ITRP``, gives H(f) from a current
   into OUTP to V(OUTP) - V(OUTN). A current into OUTN sees the same \|H\|
   within 0.11 % over the band, so the pair gives 2 \|H\|^2.
3. The equivalent current density of each source, S_i = W + F/f, is fitted to
   S_out = 2 \|H\|^2 sinc^4(f nt) S_i by weighted least squares. ``mean`` of
   products over the grid gives a 2 x 2 system. The weights make the first
   normal equation the balance of band power (on a log grid, the mean of f
   times a density is its integral over f), and the second the balance over
   log f. A negative F is set to zero, and W then takes the whole band power.
4. ``alterparam`` sets na = sqrt(W / (2 nt)) and namp = sqrt(pi F) with
   nalpha = 1, and ``reset`` and ``tran`` record V(OUTP) - V(OUTN).

``alterparam`` followed by ``reset`` does reach the trnoise parameters. In
the trnoise study below, a source whose na is doubled that way between two
transients gave rms values in the ratio 1.99 to 2.02 over five runs.

``.noise`` with a ``dec`` sweep does not end on its stop frequency, while
``ac`` spreads its points to end there. In a first try from 4 to 100 MHz at
40 points per decade, ``.noise`` stopped at 94.9 MHz, so its band was short
and the fit paired densities with the wrong frequencies. An ``oct`` sweep
over a whole number of octaves ends on both edges in both analyses. The deck
writes the largest relative difference between the two grids, and the post
fails it above 1e-6.

The post-processing, ``python3 -m cupel.noise``, first checks the rfmode rule
on ``cells.spice`` as ``cupel.post`` does. It reads the band, nt and P_noise
from ``noise_band.txt`` and the record from ``noise_tran.txt``, in the window
that the deck's ``tran`` line sets. The record is sampled at the multiples of
nt, which are the trnoise breakpoints, and split into Hann segments with 50 %
overlap, each less its mean. The segment is 4 / fmin long, so the band starts
4 bins above DC, clear of the window's main lobe. The band power of the Welch
PSD is its trapezoidal integral from fmin to fmax. The post fails on a
missing or garbled file, a non-finite or non-positive P_noise, a tran step
other than nt, a band past the Nyquist frequency 1 / (2 nt), a record shorter
than one segment and fewer than 4 segments.


Band
----

``python3 benches/study/noise_contributions.py`` runs ``.noise`` on the bench
at tt. The output density is 28.9 nV/rtHz at 1 MHz, \|H\| is 3.99 kohm at
3.125 MHz and 3 dB lower at 33.3 MHz, the output pole, and the 1/f part
doubles the density only below 22 kHz.

.. list-table:: Share of the output noise power from 1 kHz to 10 GHz (195 uV rms) at tt
   :header-rows: 1

   * - Band
     - Share
   * - 1 kHz to 100 kHz
     - 0.4 %
   * - 100 kHz to 3.125 MHz
     - 6.0 %
   * - 3.125 to 100 MHz
     - 75.8 %
   * - 100 MHz to 10 GHz
     - 17.3 %

We take the figure from 3.125 to 100 MHz (five octaves), which holds three
quarters of the power, from a tenth of the pole to three times it. Below it
the power is small, and the 1/f part matters only below about 100 kHz, where
0.4 % of the power lies. Reaching 100 kHz at 4 bins would take segments of
40 us and, for four of them, a record of 100 us, 22 times that of the bench.
The band stops at 100 MHz because the trnoise step is 2 ns, and at 100 MHz
the interpolation shape sinc^4(f nt) is already down by 1.2 dB.

.. list-table:: Contributions to the band power at tt (170 uV rms)
   :header-rows: 1

   * - Devices
     - Source
     - Share
   * - M1 to M4
     - channel thermal (``idid``)
     - 34.3 %
   * - RB
     - body thermal
     - 31.2 %
   * - RLP, RLN
     - body thermal
     - 15.2 %
   * - M1 to M4
     - induced gate (``igig``)
     - 14.3 %
   * - RB
     - end resistance thermal
     - 2.3 %
   * - M1 to M4
     - gate resistance
     - 1.6 %
   * - the rest
     -
     - 1.0 %

The flicker noise of every device adds up to 0.15 % of the band. The table
sums the single sources of each device, because ngspice's total for an OSDI
instance (PSP and r3_cmc) is not the sum of its sources and reads 40 to 45
times the cell's whole output noise in rms.

The two trnoise currents stand for all of these contributions, referred to the
outputs, and none is left out. What they cannot copy is the shape. Referred to
the outputs, the noise current falls from 5.07 to 4.30 pA/rtHz over the band,
because the gate-side contributions (RB and induced gate noise) roll off with
the gate network near 64 MHz. The F/f term takes up that fall, so at tt F/f
equals W at 0.46 MHz, and F has nothing to do with the devices' flicker noise.
The fitted model lies from -0.12 to +0.26 dB of ``.noise`` across the band,
and its band power is equal to it by construction. ``noise_contributions.py``
repeats the fit in numpy on the study's own ``.noise`` and ``.ac`` runs and
gets W = 2.38e-23 A^2/Hz and F = 1.095e-17 A^2, as the bench wrote at tt
(2.38038e-23 and 1.09518e-17).


trnoise scaling
---------------

trnoise draws a Gaussian sample of rms na every nt and interpolates linearly
between samples. The samples alone have the one-sided density 2 na^2 nt up to
1 / (2 nt), and the interpolated waveform has 2 na^2 nt sinc^4(f nt). The 1/f
part filters white samples of rms namp with Kasdin's 1/f^nalpha coefficients
(ngspice source, the transient-noise generator, where namp is the deviation of
the white noise that is filtered). For nalpha = 1 that is
2 namp^2 nt / (2 sin(pi f nt)), which is namp^2 / (pi f) well below the sample
rate and does not depend on nt.

``python3 benches/study/trnoise_scale.py`` checks both with a trnoise current
into 1 ohm, na = namp = 1 uA and nt = 2 ns. The white record is 40 us,
resampled at nt / 8 for the interpolated shape, and the 1/f record 400 us.
The script was run five times, and the table gives the range.

.. list-table:: Welch estimate against the formulas, five runs
   :header-rows: 1

   * - Quantity
     - Against
     - Result
   * - rms of the samples
     - na
     - -0.03 to +0.05 dB
   * - white, 3.125 to 100 MHz
     - 2 na^2 nt sinc^4(f nt)
     - -0.15 to +0.06 dB
   * - white, 3.125 to 100 MHz
     - 2 na^2 nt
     - -0.53 to -0.33 dB
   * - white, 100 to 250 MHz
     - 2 na^2 nt sinc^4(f nt)
     - 0.00 to +0.13 dB
   * - white, 100 to 250 MHz
     - 2 na^2 nt
     - -3.53 to -3.40 dB
   * - 1/f, 0.1 to 10 MHz
     - namp^2 / (pi f)
     - -0.26 to +0.30 dB

A factor of 2 in either scaling would show as 3 dB. The fit carries sinc^4
in its basis, so W makes up for the droop that the interpolation brings into
the band. A test (``tests/test_noise.py``, the stand-in test) runs the
bench's control block around a stand-in squarer of two 4 kohm loads. There
``.noise`` gives 2 x 4kT R fc (atan(fmax / fc) - atan(fmin / fc)) within
0.2 %, with fc = 1 / (2 pi 4 kohm 1 pF), and W comes out 5 % above 4kT / R,
which is that band's mean sinc^4 droop.


Record and step
---------------

trnoise sets a breakpoint at every sample, and after each breakpoint ngspice
restarts at a tenth of the step and doubles it. The transient therefore takes
about 4.4 steps per trnoise sample, whatever the largest step, so nt is the
lever on the step count. With nt = 2 ns (Nyquist 250 MHz) and the band's top
at 0.2 / nt, the record runs from 0.1 us (20 output time constants after the
start) to 4.58 us, which is 2,240 samples and about 10,100 steps. The segment
is 4 / 3.125 MHz = 1.28 us (640 samples, 0.78 MHz bins), so the record holds 6
segments. The output is written at every step and sampled on the nt grid by
the post.

The spread of band power from a record of length T over a band of effective
width B is about 1 / sqrt(T B). For this spectrum (one pole at 33 MHz, cut at
three times that) B is about 66 MHz and T B about 300, so we expect about 6 %
or 0.25 dB rms, and a little more after the Welch windows. Four records of 40
us at tt read -0.21, +0.12, +0.14 and +0.08 dB, so any bias of the method is
about 0.1 dB or less. Each was a copy of the sign-off run folder at tt with
``let tstop = 40.1e-6`` in ``run.sp`` and the kit's ``.spiceinit``, run by
``ngspice -b run.sp`` (88,594 steps) and read by ``python3 -m cupel.noise
--dir FOLDER``. The stand-in test reads within 0.1 dB on 100 us.


Results
-------

``signoff run signoff/squarer.toml --only spec -j 2`` on the schematic gave
the figures below. Steps and analysis time are from ``noise_steps.txt`` in
each run folder (ngspice ``rusage tranpoints`` and ``rusage time``, the time
including ``.noise`` and ``.ac``).

.. list-table:: psd_error_db at the ci corners, schematic
   :header-rows: 1

   * - Corner
     - P_noise (uV rms)
     - Welch against .noise (dB)
     - psd_error_db
     - Steps
     - Analysis time (s)
   * - tt_27c_1v20
     - 170.1
     - -0.196
     - 0.196
     - 10,137
     - 5.1
   * - ss_m40c_1v08_rcwcs
     - 173.0
     - -0.125
     - 0.125
     - 10,144
     - 6.5
   * - ss_85c_1v08_rcbcs
     - 159.4
     - -0.053
     - 0.053
     - 10,144
     - 3.7
   * - ff_85c_1v08_rcbcs
     - 162.7
     - -0.357
     - 0.357
     - 10,144
     - 5.3
   * - ff_85c_1v08_rcwcs
     - 178.4
     - -0.538
     - 0.538
     - 10,133
     - 4.1
   * - ff_m40c_1v32
     - 173.7
     - +0.066
     - 0.066
     - 10,139
     - 4.4

An earlier run of the same command, on the deck before comment lines were
added to its control block, read 0.012 to 0.259 dB. The two runs differ by as
much as the spread below, because the trnoise draws differ. The analysis time
varies by more than the steps do, because each run shared two cores with the
other benches.

At 17.6 ms per step, 40 times a schematic step, the bench would take about
3 minutes per corner on an extracted netlist.

trnoise does not repeat from run to run, and sign-off says so in its notes,
so the figure is a random draw. Twenty runs at tt
(``signoff sim signoff/squarer.toml noise --corner tt_27c_1v20 --schematic
--out build/signoff/noise_spread_N`` for N = 1 to 20, on the deck before the
comment lines) read a signed error of
mean 0.000 dB and standard deviation 0.28 dB, from -0.56 to +0.52 dB. The
1 dB row is 3.6 standard deviations away, so about 3 runs in 10,000 would
fail it on chance alone.


Not done
--------

The bench was run on the schematic only. The sources copy the output noise
as two white-plus-1/f currents, not contribution by contribution, so the
figure cannot show an error in the shape of one source that the others make
up for. The correlation of the induced gate noise with the drain noise, which
``.noise`` includes, is inside the equivalent currents only as far as it
shapes S_out. No longer record was made a make target.
