Error budget
============

Both phases of a dilstim pulse draw on the same 31 NMOS units of the DAC. The cathodic
current leaves the electrode through the regulated-cascode sink, and the anodic current is the
same sink current folded through the 1:1 wide-swing cascode PMOS mirror. The DAC's own
mismatch therefore sets the amplitude and the DNL but drops out of the charge balance. What
remains in the balance is the ratio of the PMOS mirror, its gradient error, the output
impedance of the sink and of the mirror across the two phases' electrode voltages, and the
charge moved at the phase edges.

The mirror and the DAC units are sized from the kit's mismatch constants, and the sizes are
confirmed by simulation. Every simulated figure below is schematic.

Mismatch model
--------------

The random part follows the Pelgrom area law and the drain-current mismatch equation, as
given in "Investigation of the ways to decrease the influence of structure and process
variation on characteristics of IC", section "Basic models of random mismatch analysis".
For two devices of gate area WL,

.. math::

   \sigma(\Delta V_T) = \frac{A_{VT}}{\sqrt{WL}}

.. math::

   \sigma\left(\frac{\Delta I}{I}\right)^2 =
   \sigma\left(\frac{\Delta\beta}{\beta}\right)^2 +
   \left(\frac{g_m}{I}\right)^2 \sigma(\Delta V_T)^2,
   \qquad \frac{g_m}{I} = \frac{2}{V_{GS} - V_T} \text{ in strong inversion.}

A device made of n separate unit instances, each drawing its own threshold, averages the
draws, so its sigma is that of one device of the whole area. The kit's constants are:

============================  =====================  ===================  ====================
Device                        A_VT, single device    A_VT, pair           A_beta, pair
============================  =====================  ===================  ====================
sky130_fd_pr__pfet_g5v0d10v5  12 mV um               17 mV um             about 0.8 % um
sky130_fd_pr__nfet_g5v0d10v5  8.2 mV um              11.6 mV um           about 0.8 % um
============================  =====================  ===================  ====================

The kit models threshold mismatch only for these devices (the oxide term of their models is
commented out), so simulation shows no beta term. The budget carries the beta term by hand
from the usual thick-oxide figure.

Each gm/I in the budget is taken at the worst corner's overdrive. Near 0.1 to 0.25 V the
devices are in moderate inversion, where the simulated gm/I falls below 2/(VGS - VT), so the
simulated value is used.

Operating points
----------------

The figures below come from the operating point of the match testbench circuit
(benches/match.sp, code 31, mirror output at vddh - 0.7 V, vddh 3.0 V, no mismatch), with
gm and id read from the device models in plain ngspice. They are schematic.

=========================  ==========  ===========  ========  ========  ========
Device                     W/L (um)    WL (um2)     Corner    VGS-VT    gm/I
=========================  ==========  ===========  ========  ========  ========
DAC unit, VDS 0.25 V       28/3.6      100.8        tt        0.139 V   10.7 /V
DAC unit, VDS 0.22 V       28/3.6      100.8        ss_cold   0.124 V   12.3 /V
DAC unit, VDS 0.29 V       28/3.6      100.8        ff_hot    0.157 V   9.3 /V
Mirror main, 16 units      80/4.7      6016 a side  tt        0.253 V   7.71 /V
Mirror main, 16 units      80/4.7      6016 a side  ss_cold   0.225 V   8.34 /V
Mirror main, 16 units      80/4.7      6016 a side  ff_hot    0.288 V   7.13 /V
=========================  ==========  ===========  ========  ========  ========

The mirror's main devices run at a source-drain voltage of 0.38 V (ss_cold), 0.42 V (tt) and
0.47 V (ff_hot), set by the vcp generator in dilstim_bias.

Charge balance
--------------

The mirror's main pair is the only random term of any size. At ss_cold it gives
sigma(dVT) = 17 mV um / sqrt(6016 um2) = 0.219 mV, and with gm/I of 8.34 /V a current sigma of
0.183 %.

=================================  =========================================  ==================
Term                               Design value                               3 sigma or bound
=================================  =========================================  ==================
Mirror main pair, VT               6016 um2 a side, gm/I 8.34 /V at ss_cold   0.55 %
Mirror main pair, beta             0.8 % um / sqrt(6016 um2)                  0.03 %
Mirror cascode pair                divided by the main device's intrinsic     0.05 %
                                   gain
Gradient, linear and quadratic     second-order central-symmetric placement   0.05 %
Sink output impedance              regulated cascode above 100 Mohm, 0.8 V    0.01 %
                                   between phases
Source output impedance            mirror error from vddh - 0.7 V to          0.05 %
                                   mid-rail, simulated
Edges                              level-shifter skew, switch charge, node    0.05 %
                                   precharge, bias kick
Total                              random terms in quadrature, bounds added   0.71 %
=================================  =========================================  ==================

The total meets the specification's binding limit of 1.5 % and its stretch limit of 0.75 %.
The binding limit alone would need about 1000 um2 a side at ss_cold.

The placement follows the second-order central-symmetric patterns of the same reference,
section "Comparison of common-centroid based and circular symmetry patterns", which cancel
linear and quadratic gradients. The mirror uses the 4 by 8 pattern
ABBAABBA, BAABBAAB, BAABBAAB, ABBAABBA (row 0 at the bottom, A the input side). Its two
sides have equal sums of x, y, x², y² and xy about the array centre, and the lowest residual
is in the fourth-order x²y² term.

On the drawn core, the gradient step (layout/gradient.tcl) gives every
transistor of the signed rc netlist, which names each transistor by its unit
(layout/extract.py), its own threshold offset from
dVT = a x + b y + c x² + d y² + e xy, with 5 mV per 100 um along x and y and
5 mV at 100 um in each second-order term. The mirror's error moves by 0.0020 to
0.0022 % at tt, ss_cold and ff_hot (core_gradient_mirror, extracted (rc), no
mismatch, ``signoff run signoff/core.toml`` in the CI run of c65e0ae), against
-0.10 to -0.12 % for the mirror with one input and one output unit exchanged
(the same run's fault stage). Bits 2 to 4 stay within 0.0059 LSB of their
share (core_gradient_dac), of which 0.0056 LSB is the wiring's own with no
gradient (one gradient step run at tt with zero coefficients on the same
netlist). The gradient term of the table is therefore bounded well within its
0.05 %.

The source output impedance term is simulated rather than estimated. With the output at
vddh - 0.7 V the output cascode has 0.28 V (tt), 0.32 V (ss_cold) and 0.23 V (ff_hot), and the
small-signal output resistance of the mirror is 4.8, 5.3 and 3.7 Mohm. At mid-rail it is 13 to
14 Mohm. The large-signal change of the mirror ratio from mid-rail to vddh - 0.7 V, with an
ideal 310 uA input, is 0.028 % (tt), 0.027 % (ss_cold) and 0.032 % (ff_hot), and the bound is
set at 0.05 %.

DNL
---

DNL is worst at the transition from code 15 to code 16, where all 31 units change, so

.. math::

   \sigma(\mathrm{DNL}) = \sigma_{unit} \sqrt{31}

in LSB, with sigma_unit the relative sigma of one unit against the array mean. That is the
single-device constant, 8.2 mV um / sqrt(100.8 um2) = 0.817 mV, times gm/I.

==========  ===========  ============  =================  ==========================
Corner      gm/I         sigma_unit    sigma(DNL)         3 sigma(DNL)
==========  ===========  ============  =================  ==========================
tt          10.7 /V      0.88 %        0.049 LSB          0.15 LSB
ss_cold     12.3 /V      1.01 %        0.056 LSB          0.17 LSB
==========  ===========  ============  =================  ==========================

The specification's limit of 0.5 LSB at 3 sigma needs sigma_unit of at most 3.0 %, and its
stretch limit of 0.25 LSB needs 1.5 %. Both are met with units of 100 um2.

The DAC's 4 by 8 array gives every bit of four or more units (bits 2, 3 and 4) zero first
moments and second moments proportional to its count, so each of them sees the array's mean
under any linear or quadratic gradient. With x in pitches from -3.5 to 3.5 and y from -1.5 to
1.5, a bit of n units has sums of x² = 5.25 n, y² = 1.25 n and xy = 0. The four slots left over
then have |x| of 3.5, 2.5, 1.5 and 0.5 pitches, one each, so bit 1 cannot be point-symmetric.
The LSB takes a centre slot (row 1 column 3), bit 1 takes row 2 column 0 and row 3 column 6
(centroid at -0.5, +1.0 pitches), and the spare takes row 0 column 5. Code 16 is bit 4 alone
and code 15 is the rest of the array less the spare, so a gradient moves the step from code 15
to code 16 by 32/31 of the spare's own deviation from the array mean, and the step from code 0
to code 1 by the LSB's. Under dVT = a x + b y + c x² + d y² + e xy (x and y in pitches) these
deviations are 1.5 a - 1.5 b - 3 c + d - 2.25 e for the spare and -0.5 a - 0.5 b - 5 c - d +
0.25 e for the LSB, times the unit's gm/I. No slot left over by the matched bits does better
for both at once, because the slot with |x| of 0.5 has an x² deviation of -5 c wherever it
is. The placement table and its moment check are in
scripts/gen_dac.py, which types out circuits/dilstim_dac.sp and fails on a table that breaks
the moments.

Verification by Monte Carlo
---------------------------

The match testbench holds dilstim_core and dilstim_bias at code 31, with vsum held at vsref
and the mirror input fed with the DAC's own current, so the input sits at its real level. It
prints the signed mirror error (I(pout) - I(pin))/I(pin) with the output at vddh - 0.7 V and at
mid-rail, the error of the LSB unit against the reference current, and the DNL at the
transition from code 15 to code 16.

It was run in plain ngspice with the kit's mismatch switched on, seeds 1 to 300, at tt and at
ss_cold, vddh 3.0 V (schematic). The predicted sigma uses the simulated gm/I above and the
pair constant for the mirror and for the LSB against the reference unit, and the
single-device constant times sqrt(31) for the DNL.

============================  ========  =========  ==========  ===========  =======
Figure                        Corner    Mean       Sigma       Predicted    Ratio
============================  ========  =========  ==========  ===========  =======
mirror_err_pct, vddh - 0.7 V  tt        -0.026 %   0.161 %     0.169 %      0.95
mirror_err_pct, mid-rail      tt        +0.003 %   0.161 %     0.169 %      0.95
mirror_err_pct, vddh - 0.7 V  ss_cold   -0.028 %   0.174 %     0.183 %      0.95
mirror_err_pct, mid-rail      ss_cold   0.000 %    0.174 %     0.183 %      0.95
unit_err_pct                  tt        +0.19 %    1.27 %      1.24 %       1.02
unit_err_pct                  ss_cold   +0.20 %    1.44 %      1.42 %       1.02
DNL, code 15 to 16            tt        +0.001     0.048 LSB   0.049 LSB    0.97
DNL, code 15 to 16            ss_cold   +0.001     0.054 LSB   0.056 LSB    0.97
============================  ========  =========  ==========  ===========  =======

Every simulated sigma is within 10 % of its prediction. With 300 samples a sigma is known to
about 4 %, so the cascode pair's share of the mirror error is below what the run resolves. The
mean mirror error at vddh - 0.7 V is the systematic output-impedance term, since the output
cascode is near its saturation edge there, and it is covered by the source output impedance
bound.

The dnl bench itself, with the whole analog channel held in the cathodic state and its codes
stepped by alter, was also run with 300 mismatch samples outside CI
(``signoff sim signoff/dilstim.toml dnl --corner tt --samples 300``, and the same at ss_cold,
schematic). The largest |DNL| over all codes has a mean plus three sigma of 0.122 LSB at tt
and 0.139 LSB at ss_cold, and the worst single sample reads 0.138 and 0.157 LSB. The LSB
itself has a sigma of 0.92 % and 1.05 % of 10 uA.
