fogsar ENOB-yield analysis and measurements
===========================================

1 Analysis
----------

The unit capacitor is chosen with the analysis of Fredenburg and Flynn,
"Statistical Analysis of ENOB and Yield in Binary Weighted ADCs and DACs With
Random Element Mismatch" (Sections II to V and Appendices I and II), which is
coded in ``fogsar.enob_yield``. The module holds the exact differential ENOB in
the mismatch parameters gamma_i, the sinusoidal correction alpha, the
chi-square terms eta_i, E[ENOB] and Var[ENOB] from the Taylor expansion, the
yield from the numerically convolved CDF of the sum of the terms, and the
compact yield of eq. (39).

Every figure is taken on one basis. ENOB is (SNDR - 1.76)/6.02 with SNDR at
-1 dBFS and not scaled to full scale, so the yield bound on the mismatch power
is X < 4^(N - ENOB_MIN - 1/6.02) - 1, or 2.177 for N = 10 at 9.0 bits. X is
in units of LSB²/12 as in eq. (30), and every added noise power is divided by
LSB²/12 before it is subtracted from the bound. The paper's Section V divides
by LSB²/4, which would count the added noise three times too small.

The convolved CDF bins each term as the mass of its own CDF around the points
of a grid that ends at the bound, and convolves the masses by FFT. The term
densities are singular at zero, so masses are used rather than sampled
densities. With 32768 grid points the yield moves by less than 0.001 points
against a grid four times finer.

2 Split-array terms
-------------------

The paper's terms (29) describe an array in which both directions of a bit
share one error. In the split array each direction of a bit switches its own
pair of half groups, so the two directions carry independent errors. The
split array's terms are derived from its half-group structure and are not
fitted to the instance Monte Carlo, which is used only to check them.

The derivation runs as follows. The code edges of one instance follow from
the down and up steps of each decision, and are linear in the 36 group draws
(16 half groups, the LSB unit and the dummy on each side) to first order. The
INL power of a -1 dBFS sine is the arcsine-weighted mean square of the edge
errors, less the part absorbed by the best-fit gain and the DC, which makes it
a quadratic form in the draws. Its eigenvalues are the means of independent
chi-square terms, which take the place of the eta_i in the convolved CDF. The
same derivation, applied to the paper's array, gives a second set of terms
against which eq. (29) can be checked.

The ratio of the split array's mismatch power to the eq. (29) sum at the same
unit sigma is given below. The structure terms of the paper's array read 11%
above eq. (29) at -1 dBFS, because alpha was derived for a full-scale tone.

.. list-table:: Table 1. Mismatch power against the eq. (29) sum
   :header-rows: 1

   * - Array
     - -1 dBFS
     - Full scale
   * - Split array, structure terms
     - 3.60
     - 3.44
   * - Paper's array, structure terms
     - 1.114
     - 0.94

Over 400 seeded instances at unit sigmas of 1%, 2% and 5%, the split array's
mean ENOB lies within 0.7% of E[ENOB] from its structure terms, and without
the sampler harmonics the 99% quantile of X lies within 0.3 points of the
analytic CDF.

3 Sampler harmonics
-------------------

The sampler's harmonics are a distortion rather than a noise. A memoryless
third harmonic adds to the third harmonic of each instance's INL with a sign
that the instance sets. This leaves the mean of X unchanged but widens its
upper tail, so a yield that treats the harmonics as a fixed power reads high.
The structure terms carry the harmonic as a noncentrality of each chi-square
term, with the part of the harmonic outside the span of the terms kept as a
fixed power. The behavioural instances take the harmonic in phase with the
tone, which is the worst case for this cross term.

4 Figures
---------

The figures for N = 10 at 9.0 bits and 99% yield are listed below. They were
made by ``build/venv/bin/python -m fogsar.enob_yield``, and each count is over 1000
seeded instances of the behavioural model (16384 points, 7937 cycles,
-1 dBFS). The noise terms are the ENOB budget at -1 dBFS (sampler harmonics
0.22, comparator 0.10, settling and reference 0.10 and kT/C 0.035 LSB rms),
or 0.8355 in units of LSB²/12.

.. list-table:: Table 2. Unit sigma at 99% yield, 9.0 bits, N = 10
   :header-rows: 1

   * - Terms
     - Basis and noise
     - Sigma
     - Instances
   * - eq. (29), compact (39)
     - full scale, none
     - 4.47%
     -
   * - eq. (29), convolved
     - full scale, none
     - 4.53%
     -
   * - eq. (29), compact (39)
     - -1 dBFS, budget
     - 2.99%
     - 95.4% (paper's array)
   * - eq. (29), convolved
     - -1 dBFS, budget
     - 3.03%
     -
   * - Paper's array, structure, harmonic as power
     - -1 dBFS, budget
     - 2.70%
     - 97.6%
   * - Paper's array, structure, coherent harmonic
     - -1 dBFS, budget
     - 2.53%
     - 98.8%
   * - Split array, structure, harmonic as power
     - -1 dBFS, budget
     - 1.51%
     - 94.6%
   * - Split array, structure, coherent harmonic
     - -1 dBFS, budget
     - 1.13%
     - 98.8%

The 2.99% figure is reproduced only with the sampler harmonics in the noise
terms. Without them the bound is 1.923 and the compact sigma is 3.58%.

At the chosen unit (1.5 um by 1.5 um) the unit-capacitor bench measures a
sigma of 0.28% with the combined models. Taken at a slightly pessimistic
0.31%, the split array's mismatch is 0.035 LSB rms, E[ENOB] with the budget
is 9.39 bits, the analytic yield at 9.0 bits is 100.000%, and all of 1000
instances pass. Matching therefore still sets no floor on the unit.

5 Measurements
--------------

``fogsar.measure`` holds the figures that the bench post scripts print. Each
one raises ValueError with a message that names the fault when its input is
missing, not numeric, of the wrong shape, not finite or too short, or when the
tone bin lies outside the record.

.. list-table:: Table 3. Measurement functions
   :header-rows: 1

   * - Function
     - Result
   * - ``sfdr_db(samples, cycles=None)``
     - carrier against the largest other bin, in dB
   * - ``sndr_db(samples, cycles=None)``
     - carrier against every bin but DC, in dB, at the record's own level
   * - ``enob_bits(samples, cycles=None)``
     - (SNDR - 1.76)/6.02, not scaled to full scale
   * - ``line_fit(inputs_v, codes)``
     - signed distance of the worst code from the least-squares line in LSB
       (``inl_lsb``), gain in codes per volt, offset as the code at 0 V

A planted error e on one of the eight DC inputs reads as e times one less its
leverage, because the line moves towards it (0.82 e at 0.3 V).

6 Converter model
-----------------

``fogsar.model`` is the behavioural converter. Each side's array is described
by its 16 half groups, the LSB unit and the dummy, and by the top-plate
parasitic Cp outside the array. Charge is conserved on each top plate, so a
bottom plate that moves by VREF moves its top plate by VREF C_g/(Ctot + Cp).
A decision with P higher drops half a on side P and raises half b on side N,
which lowers the differential residue by VREF (C_Pa/(Ctot_P + Cp) +
C_Nb/(Ctot_N + Cp)). The LSB unit moves on the higher side alone. The array
gain is Ctot/(Ctot + Cp), and one LSB at the top plates is VREF times that
gain over 512.

The held sample is the tone with the sampler's harmonics added, each with the
amplitude and phase that the sampler bench gives relative to the tone. kT/C
noise is drawn once a sample from kT over each side's array capacitance, and
the comparator's offset and noise are added at every decision. Every random
draw comes from a seeded numpy generator. ENOB and SNDR are taken on the
16384-point record of 7937 cycles at -1 dBFS of the array's own full scale.
``convert_dc`` converts given DC inputs in volts, without the harmonics.

The yield is the share of 1000 seeded instances, each with every group drawn
at the simulated sigma of that half group, that reach 9.0 bits. The analytic
yield uses the structure terms of section 2, derived from the same groups and
sigmas, with the sampler harmonics, comparator noise and kT/C as fixed
powers. At the kit's sigma both yields are 100%, so the bench also scales
every group sigma by one factor that brings the analytic yield to 99% and
repeats the count there.

The model bench (``python3 -m fogsar.model_bench``) makes the following
simulations at its corner through the sign-off header and netlist.

.. list-table:: Table 4. Block simulations of the model bench
   :header-rows: 1

   * - Run
     - Parameters
   * - array
     - transfer of each half group to the floating top plates with the
       comparator disabled and the extracted input switches in hold, and each
       group's capacitance with the top plate held, so Cp and the array gain
   * - mismatch_1 .. mismatch_8
     - 16 copies of the cdac netlist a seed with mismatch on, so 128 draws of
       each half group's capacitance and its sigma
   * - offset
     - the offset testbench: comparator offset at the corner without
       mismatch, and input-referred noise from .noise (an estimate)
   * - sampler
     - the sampler testbench: 64 held samples with the extracted pair, from
       which harmonics 2 to 7 are read as amplitude and phase
   * - balance_0 .. balance_11
     - sampler, both arrays and the waking comparator with DC inputs from
       -0.72 V to +0.72 V, the bottom plates driven to the code next to
       balance; the top-plate residue, scaled by a late one-unit step, gives
       the held sample at balance, to which a cubic is fitted

The comparator is disabled in the array run. An awake preamplifier adds a
Miller capacitance for a differential drive, but every code edge is decided
at balance, where that charge is the same for every input. The dummy is
taken equal to the LSB unit, as it is drawn. The bench prints the figures
below, with the parameters it used.

.. list-table:: Table 5. Model figures at tt
   :header-rows: 1

   * - Figure
     - Value
   * - array gain, Cp
     - 0.9549, 131.8 fF
   * - held sample at balance, linear and cubic coefficients
     - 0.9985, 0.00015 per V³
   * - cubic's distance from a line over ±0.72 V, fit's largest miss
     - 0.015 LSB, 0.002 LSB
   * - half-group sigma, 8a and 1a
     - 0.023%, 0.288%
   * - offset, noise (estimate), kT/C
     - -0.01 mV, 89.8 uV, 54.5 uV
   * - largest sampler harmonic (third)
     - -103.1 dBc
   * - enob_bits, sndr_db, sfdr_db
     - 9.791, 60.70 dB, 83.27 dB
   * - yield_pct, analytic
     - 100.0%, 100.0%
   * - sigma scale, yield_scaled_pct, analytic
     - 6.71, 99.1%, 99.0%
   * - yield_gap_scaled_pp
     - 0.1

At the other corners the array gain is 0.964 (ss_hot), 0.963 (ss_cold) and
0.944 (ff_hot), ENOB is 9.782, 9.809 and 9.755 bits, SNDR 60.65, 60.81 and
60.48 dB, SFDR 84.18, 83.24 and 84.09 dB, and the scaled gap is 0, 0.2 and
0.2 pp. These are the figures of the sign-off run in the clean-clone CI run
recorded in the README, section 2.

Before the disabled preamplifier's source node was held at VDD, the held
sample at balance carried harmonics of -71.1 dBc at tt and -68.4 dBc at
ff_hot, the largest distortion term of the model. With it held, the cubic
lies within 0.017 LSB of a line at every corner, and the model's harmonic
term for the analysis, taken from the whole held transfer, is far below the
budgeted -66 dBc. With
every group written with m=k and no mult, one draw covers each group and the
group sigmas are all near the unit's 0.28%. The instance yield then falls to
90 to 96% at the four corners (faults check of the clean-clone CI run).

The agreement bench (``python3 -m fogsar.agreement_bench``) runs the convert
testbench on transistors with the header and netlist of its corner, and the
model's own array, offset and balance runs beside it. It converts the same
nine inputs (the eight DC inputs, the first one twice) with ``convert_dc``
and prints ``code_error_lsb``, the largest distance between a model code and
the transistor code. It reads 0 LSB at tt, ss_hot and ss_cold and 1 LSB at
ff_hot, at -0.1 V. Before the balance runs the model read 2 LSB at ff_hot at
the ends of the range (design notes, section 2.5.6). The bench took 367 to
440 s a corner in the CI run, nearly all of it the convert testbench.

7 Tests
-------

The test suite is run by ``build/venv/bin/python -m pytest -q tests`` and takes
about 40 s on one core. It gives 148 passes and 2 expected failures, of which
22 passes are the model and bench cases.

.. list-table:: Table 6. Expected failures
   :header-rows: 1

   * - Case
     - Analytic
     - Instances
     - Cause
   * - 1000 instances of the paper's array at 2.99% against eq. (29)
     - 99.1%
     - 95.4%
     - alpha at -1 dBFS and the coherent harmonic
   * - 1000 split-array instances at 1.51% against the structure terms with
       the harmonic as a power
     - 99.0%
     - 94.6%
     - the coherent harmonic

The design failures met in this work are kept in the design notes.
