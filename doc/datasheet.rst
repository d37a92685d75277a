.. ----------------------------------------------------------------------------
.. datasheet.rst  product datasheet of the outphasing PA
.. ----------------------------------------------------------------------------

=======================================
deskew_outphaser datasheet
=======================================

1. Description
==============

deskew_outphaser is a 2.44 GHz Class-B outphasing power amplifier with
dynamic Chireix compensation, delivered as hard IP on IHP SG13G2. Two
constant-envelope drives, outphased by the modulator from an 8-bit amplitude
code, are squared up by one driver per branch and AC-coupled onto two arrays
of 16 thin-oxide NMOS units under thick-oxide cascodes. The two drains leave
the chip through off-chip chokes to a lumped combiner and a 50 ohm load. A
5-bit capacitor bank on each drain, set by the decoder from the code, cancels
the susceptance that the combiner presents in back-off, so each branch keeps
its power factor near one. The last stage of each driver runs from vswing,
which a replica loop in bias_replica sets, so the gate swing follows the
corner instead of vdd. In null test mode a detector on a capacitive tap of
both drains reads branch mismatch on one DC test pin.

At the typical corner the IP gives 12.0 dBm into 50 ohm at 45.7 % drain
efficiency from 43.5 mW of supply power (CI run of commit c99903c, extracted
pa_core). The block diagram is shown below.

::

                            on chip                             │ off chip
                                                                │
   rf_a ─► driver ─► gate_a ─┐                 ┌─ drain_a ──────┼─► choke, pi section ─┐
                             ├─ pa_core ───────┤   comp_bank    │                      ├─► 50 ohm
   rf_b ─► driver ─► gate_b ─┘ (2 x 16 units)  └─ drain_b ──────┼─► choke, pi section ─┘
             ▲ vswing                              comp_bank    │
   iref ─► bias_replica ─► gate and cascode bias, vswing        │
   code, test, clk, rst_n ─► decoder ─► word_a, word_b to banks │
                                     ─► en_a, en_b, det_en      │
   env_detector (tap on both drains) ─► test_pin                │

The IP contains the blocks below.

============  ==================================================================
Block         Contents
============  ==================================================================
driver        Input capacitor, resistive-feedback inverter, NAND enable,
              three-stage chain with its last stage on vswing, 4 pF coupling
              capacitor onto the gate node
pa_core       2 x 16 units of sg13_lv_nmos 30/0.13 um under sg13_hv_nmos
              96/0.45 um cascodes, drawn as ABBA columns with dummies
comp_bank     5 binary-weighted MIM capacitors to ground, hv switches driven
              from vdrain
bias_replica  One-finger replica for the gate bias, 0.65 kohm gate feeds,
              cascode bias on vdrain, swing regulator
env_detector  Tap capacitors on both drains, hv follower behind an RC low-pass
              against a replica behind a CR high-pass, three open-loop stages,
              pin driver
decoder       Compensation table and test modes into one rank of output
              registers (section 7)
============  ==================================================================

The drawn core is 510 x 38 um, 34 columns at a 14.7 um pitch with both drain
rails on Metal5, both gate rails on Metal4 and a guard ring on vss
(Figure 1, layout from the CI run of commit c99903c). The other leaves are
not drawn yet, and the top cell carries estimated wire loads in their place.


2. Ports
========

The IP has the ports below.

================  =========  ========================================  ===============================
Port              Direction  Description                               Levels
================  =========  ========================================  ===============================
rf_a, rf_b        in         Branch drives at 2.44 GHz, AC-coupled on  Square wave, 0 to 1.2 V open
                             chip                                      circuit through 50 ohm
drain_a, drain_b  out        Branch drains, to the chokes and          DC at vdrain, 1.10 to 1.33 V
                             combiner                                  fundamental at code 255
code[7:0]         in         Amplitude code, registered on clk         0 to vdd
test[1:0]         in         Test word (section 4), registered on clk  0 to vdd
clk               in         Code clock, rising edge                   0 to vdd, 100 MHz at most
rst_n             in         Asynchronous reset, active low            0 to vdd
iref              in         Bias reference                            10 uA into the pin
test_pin          out        Detector output, read with RF on and off  DC, 0.35 to 0.55 V with RF off
vdd               supply     Core supply                               1.2 V
vdrain            supply     Drain supply, also fed to the drains      1.5 V
                             through the chokes
vss               supply     Ground                                    0 V
================  =========  ========================================  ===============================

Inside the IP the analog top cell (outphaser) takes the decoder's outputs on
plain-named nets (word_a4 to word_a0, word_b4 to word_b0, en_a, en_b and
det_en).


3. Operating conditions
=======================

The IP is specified over the conditions below.

==========================  ==========  ==========  ==========  ======
Condition                   Minimum     Typical     Maximum     Unit
==========================  ==========  ==========  ==========  ======
vdd                         1.08        1.2         1.32        V
vdrain                      1.35        1.5         1.65        V
Temperature                 -40         27          85          C
RF frequency                            2.44                    GHz
Code clock                                          100         MHz
iref                                    10                      uA
==========================  ==========  ==========  ==========  ======

The rows are simulated at the four corners below, which pair the process
with the supplies, the temperature and the corner of the resistors,
capacitors and HBTs.

=========  =======  ======  =========  ===========  ===========
Corner     Process  vdd, V  vdrain, V  Temperature  Passives
=========  =======  ======  =========  ===========  ===========
tt         tt       1.2     1.5        27 C         typical
ss_cold    ss       1.08    1.35       -40 C        wcs
ss_hot     ss       1.08    1.35       85 C         wcs
ff_cold    ff       1.32    1.65       -40 C        bcs
=========  =======  ======  =========  ===========  ===========

The null residual is also run on 8 fixed-seed mismatch samples at each
corner. The benches drive rf_a and rf_b with 0 to 1.2 V open-circuit square
waves with 60 ps edges through 50 ohm, each input with a 100 fF pad. The
code clock runs at 100 MHz with 100 ps edges and its first rising edge at
1 ns, and rst_n is released at 0.5 ns. Code and test word change 1 ns
before the clock edge that registers them, and the drives take the new
outphasing angle on that same edge. The external network is the one of
section 6.

The whole-IP benches (peak, function, null, tuning and testpin) simulate
pa_core as its extracted netlist, with each unit's fingers merged, and the
other leaves as schematics. The block benches (stability, startup,
swing_stability, swing_startup, bank and detector) hold one leaf each and no
core, so they run on the schematic.

Eight crossed corners inside the same ranges were run once outside CI
(deskew_outphaser design notes, Section 3.5). Three of them miss rows that
the locked corners meet. The worst is a fast NMOS with a slow PMOS at -40 C
and the high supplies, which gave 6.9 dBm of peak output power.


4. Modes
========

The test word sets the mode as the table below gives. Normal mode runs the
amplifier from the code, and the three test modes hold both banks at
mid-scale.

====  ===================  ====  ====  ===================  ======
test  Mode                 en_a  en_b  word_a, word_b       det_en
====  ===================  ====  ====  ===================  ======
00    Normal               1     1     16 + d, 16 - d       0
01    Null test            1     1     16, 16               1
10    Branch A alone       1     0     16, 16               1
11    Branch B alone       0     1     16, 16               1
====  ===================  ====  ====  ===================  ======

In null test mode the modulator drives the branches in antiphase (phi = 0),
so the output holds only the residual of branch mismatch. A disabled branch
has its chain held low, so its gate rests at the bias and its drain floats on
its choke. While det_en is high, the swing regulator lowers vswing by about
8 % to keep the drains' second harmonic at the detector's tap small.

After reset both words are at 16, both enables are low and det_en is low, so
both chains are held and the detector is powered down.


5. Electrical characteristics
=============================

The table gives every row of the specification (the first nineteen) and of
the project, as the CI run of commit c99903c (``.ci/run`` on a fresh clone)
measured them. Typical is the value at tt, worst is the value nearest its
limit over the four corners, and margin is the worst value's distance to the
limit in the row's unit, negative where the row is missed. For null_residual
both figures are taken over the mismatch samples. supply_power and
function_typical are judged at tt alone. The view names what was simulated,
and extracted means the extracted pa_core with the other leaves as
schematics.

========================  ==============  =======  =======  ================  =======  =========  ============================
Row                       Limit           Typical  Worst    Worst corner      Margin   View       Result
========================  ==============  =======  =======  ================  =======  =========  ============================
peak_output_power         min 8 dBm       12.0     10.3     ss_hot            2.31     extracted  met
peak_drain_efficiency     min 30 %        45.7     39.4     ss_hot            9.44     extracted  met
backoff_efficiency_ratio  min 50 %        26.3     26.3     tt                -23.7    extracted  **missed**
supply_power              max 60 mW       43.5     43.5     tt                16.5     extracted  met
null_residual             max -30 dBc     -35.1    -33.8    ss_hot, sample 2  3.77     extracted  met
test_pin_separation       min 5 mV        20.5     4.85     ss_hot            -0.15    extracted  **missed**
function_typical          max 1 dB        0.849    0.849    tt                0.151    extracted  met
function                  max 1 dB        0.849    0.867    ss_hot            0.133    extracted  met
buffer_phase_margin       min 45 deg      60.4     60.4     tt                15.4     schematic  met
buffer_startup            max 100 ns      0        0        all               100      schematic  met
evm                       max 4 %                                                      model      not measured in that run
average_efficiency        min 25 %                                                     model      not measured in that run
model_agreement           max 0.5 dB                                                   model      not measured in that run
decoder_bench             max 0 failures                                               RTL        not measured in that run
decoder_reset             max 0 unknown                                                RTL        not measured in that run
decoder_route             max 0                                                        routed     not measured in that run
decoder_setup_slack       min 0 ns                                                     routed     not measured in that run
decoder_hold_slack        min 0 ns                                                     routed     not measured in that run
decoder_clock_period      max 10 ns                                                    routed     not measured in that run
drain_tuning              max 0.1         0.00137  0.0752   ss_hot            0.0248   extracted  met
drain_minimum             max 0.35 V      0.252    0.513    ff_cold           -0.163   extracted  **missed**
null_nominal              max -45 dBc     -60.4    -51.2    ff_cold           6.23     extracted  met
swing_phase_margin        min 45 deg      60.5     52.1     ff_cold           7.10     schematic  met
swing_startup             max 100 ns      0        22.8     ss_hot            77.2     schematic  met
gate_settling_peak        -10 to 10 mV    6.40     15.0     ss_cold           -4.99    extracted  **missed**
gate_settling_function    -10 to 10 mV    6.48     14.4     ss_hot            -4.43    extracted  **missed**
detector_settling         max 30 ns       20.9     29.9     ss_hot            0.073    schematic  met
cascode_stress_null       max 3 V         2.45     2.47     ff_cold           0.531    extracted  met
cascode_gate_stress_null  max 3 V         1.98     2.04     ff_cold           0.960    extracted  met
thin_stress_null          max 1.6 V       1.02     1.20     ff_cold           0.396    extracted  met
cascode_stress_peak       max 3 V         2.47     2.47     tt                0.527    extracted  met
thin_stress_peak          max 1.6 V       1.01     1.20     ff_cold           0.403    extracted  met
bank_stress_null          max 3 V         2.45     2.58     ff_cold           0.421    extracted  met
bank_gate_stress_null     max 3 V         2.15     2.27     ff_cold           0.731    extracted  met
bank_switch_stress        max 3 V         2.73     2.84     ff_cold           0.158    schematic  met
bank_switch_gate_stress   max 3 V         2.35     2.44     ff_cold           0.556    schematic  met
========================  ==============  =======  =======  ================  =======  =========  ============================

average_efficiency is a stretch row, which is printed and gates nothing. The
run's own table marks every measured row "on the schematic", because four of
the five leaves have no layout yet, although pa_core ran extracted in every
whole-IP bench.

Five rows are missed in that run. The back-off ratio misses at every corner
(26.3 to 34.0 %), because the stage is driven as hard at code 128 as at
code 255 and turns drain power into fundamental at only about 20 to 25 %
there. The test-pin separation misses at ss_hot alone, where the detector
chain's gain is lowest. The drain minimum misses at ff_cold alone, where vswing is
held at 0.75 V so that the function row is met there. Both gate settling
rows miss at ss_cold and ss_hot, where the gate mean still follows the swing
regulator's settling at the end of the window. A 150 ns peak run at ss_hot
showed the gate mean settling to 0.08 mV (deskew_outphaser design notes,
Section 3.6).

The peak and function benches also print the figures below, which no row
judges (same run, extracted pa_core).

=======================================  =====  =======  ======  =======
Figure                                   tt     ss_cold  ss_hot  ff_cold
=======================================  =====  =======  ======  =======
Output power at code 128, dBm            5.03   4.78     4.42    4.86
Drain efficiency at code 128, %          12.0   15.0     13.4    11.3
Stage efficiency at code 255, %          54.9   56.7     47.1    48.0
Stage efficiency at code 128, %          20.8   25.1     21.8    19.9
Supply power at code 255, mW             43.5   37.0     34.4    43.6
Drain A fundamental at code 255, V       1.33   1.25     1.10    1.23
vswing in normal mode, V                 0.876  0.959    0.968   0.746
Source resistance fit (function), ohm    36.3   43.6     60.5    42.9
=======================================  =====  =======  ======  =======

The drawn core also has its own sign-off configuration, whose results in the
same CI run are given below. Its one row simulates pa_core alone on the
chokes and combiner of section 6, its gates driven through 50 ohm and a
coupling capacitor as the drivers would, at tt.

==================  ================  ===============================================  ======
Check               Limit             Result                                           Status
==================  ================  ===============================================  ======
DRC                 no violation      no violation                                     met
LVS                 match             64 devices and 6 ports match                     met
Extraction                            1788 fF of wiring, fingers merged into units     met
core_null_residual  max -30 dBc       -53.8 dBc worst of 8 samples (sample 2)          met
==================  ================  ===============================================  ======


6. Application information
==========================

6.1 Combiner and chokes
-----------------------

Each drain needs a choke from vdrain and one section of a lumped combiner.
Each section is a quarter-wave pi section of 100 ohm at 2.44 GHz, and the two
sections meet at the output node, which feeds the load through a DC block.
Each drain then sees 100 ohm at code 255. The whole-IP benches use the parts
below, and every whole-IP figure of section 5 was measured with them.

=================================  ======================  ==============================
Part                               Value                   Placement
=================================  ======================  ==============================
Combiner inductor                  6.52 nH, Q 20           Series, drain to output node
Combiner capacitors                0.652 pF                To ground at each end
DC block                           1 nF                    Output node to the load
Load                               50 ohm
Choke                              2.10 nH, Q 20           vdrain to each drain
Pads                               100 fF                  Each drain, RF input, test_pin
Test-pin load                      1 Mohm parallel 10 pF   test_pin to ground
iref source                        10 uA, 1 Mohm, 100 fF   Into iref
=================================  ======================  ==============================

The chokes resonate at 2.44 GHz with the on-chip capacitance of each drain
and its pad at the peak drain swing, 2.03 pF in the benches. They must not
resonate the combiner's end capacitor as well, because that capacitor
belongs to its quarter-wave section. Chokes tuned with it leave about -j9 mS
on each drain at every code (deskew_outphaser design review, Section 1,
finding 1). The drain_tuning row checks the tuning with in-phase drives and
both banks at mid-scale.

6.2 Test pin
------------

The test pin reads the residual of branch mismatch in null test mode. A
reading is taken as follows.

1. Set the test word to 01 and drive the branches in antiphase.
2. Wait for the pin to settle after det_en rises (the detector_settling row).
   The benches take the pin's mean over the last 2 ns of a 40 ns run.
3. Take the same reading with both drives held low. The pin reading is RF on
   less RF off.

The reading falls as the residual grows, at every corner and for a skew of
either sign, a gain error, or both (Figure 3, CI run of commit c99903c,
extracted pa_core). The reading itself depends on the corner. It lies
between -190 and -140 mV at ff_cold and between 120 and 140 mV at ss_cold,
so readings are compared on the same part rather than against a fixed
threshold.

Branch gain and phase mismatch come from null readings taken while the
modulator skews drive B by +D and then by -D. For a gain error eps and a skew
delta, both small and with the angles in radians, the squared residual goes
as eps^2 + (delta + D)^2 and eps^2 + (delta - D)^2, so the difference of
the pair gives delta and its sum then gives eps. The residuals are read at
the output, each over the output at code 255, since the pin orders
residuals as the load does but has no scale of its own. A third reading with no added skew fixes
the scale of the relation. On a sample of known mismatch the pair alone gave
the gain error (3.03 % against 3.04 % from all three readings), but the skew
only with the third reading (deskew_outphaser design notes, Section 3.6).

The branch-alone modes (test words 10 and 11) only show that each branch is
alive. The active drain clips, the idle drain follows it through the
combiner, and what the tap and the output then show depends mostly on the
idle choke's loss. In those modes the pin sits at its floor (deskew_outphaser
design notes, Section 3.6).


7. Decoder
==========

The decoder turns the code into the two bank words and the test word into
the enables. It is written in SystemVerilog and, in the whole-IP benches,
runs in Icarus Verilog inside ngspice through d_cosim, with its outputs
entering the analog through bridges with 50 ps edges. Its ports are given
below.

=======  =========  =====  ===========================================  ======
Port     Direction  Width  Description                                  Reset
=======  =========  =====  ===========================================  ======
clk      in         1      Code clock, rising edge
rst_n    in         1      Asynchronous reset, active low
code     in         8      Amplitude code
test     in         2      Test word (section 4)
word_a   out        5      Bank A word, 16 + d in normal mode           16
word_b   out        5      Bank B word, 16 - d in normal mode           16
en_a     out        1      Driver A enable                              0
en_b     out        1      Driver B enable                              0
det_en   out        1      Detector enable, high in the test modes      0
=======  =========  =====  ===========================================  ======

The timing is given below.

===============================  ==================================================
Item                             Value
===============================  ==================================================
Output registers                 One rank, holding every output
Latency                          One clock from code and test to every output
Output alignment                 Both words, both enables and det_en change on the
                                 same rising clk edge
Clock period                     10 ns at least (decoder_clock_period row)
Reset                            Asserted asynchronously by rst_n low, released
                                 without synchronization
===============================  ==================================================

The step d runs from 0 to 15 and is round(sin(2 phi) / (omega0 R C_lsb)),
with R = 200 ohm and C_lsb = 1 / (15 omega0 R), 21.7 fF. The outphasing
angle phi of each code inverts the compensated relation for a branch source
resistance of 46 ohm, the middle of the fits of section 5 (The Outphasing RF
Power Amplifier, Section III-B, eq. (10)). The same encoding gives the
modulator's drive phases. The decoder's self-checking bench, its reset test
and its OpenROAD flow are not built yet, so its rows stand as not measured
in section 5, and the decoder is not yet placed and routed.


8. Model
========

The Python model is to predict output amplitude and phase against code, EVM
and average efficiency from short transients of the blocks, and its
agreement bench is to compare it with a transistor sweep over code. Neither
is built yet, so the model's rows stand as not measured in section 5, and the model's
figures are added to this datasheet with the model. The encoding of the code
into phi and d, from which the decoder's table and the bench drives are
generated, is built.


9. Figures
==========

Figures 2 to 4 are drawn by ``make plots`` from the run folder of the CI run
of commit c99903c, with ``PLOTS="null testpin peak"``. Output power and
drain efficiency against code, and the model against the transistors, are
drawn by the same target from the agreement bench, which that run does not
hold.

.. figure:: pa_core_layout.png
   :width: 100%

   Figure 1. Drawn pa_core, 510 x 38 um. Layout view, from the GDS that the
   CI run of commit c99903c built (``make layout-picture``).

.. figure:: null_residual.png

   Figure 2. Null residual of each of the 8 mismatch samples and of the core
   without mismatch at every corner, against the -30 dBc limit of
   null_residual. Extracted pa_core with the other leaves as schematics, CI
   run of commit c99903c.

.. figure:: testpin_shift.png

   Figure 3. Test-pin reading (RF on less RF off) against the null residual,
   for residuals trimmed to -30 and -40 dBc by a skew of drive B of either
   sign, a gain error from a shunt on drain B, and both. Extracted pa_core
   with the other leaves as schematics, CI run of commit c99903c.

.. figure:: peak_codes.png

   Figure 4. Output power and drain efficiency at codes 128 and 255 (peak
   bench) at every corner. Extracted pa_core with the other leaves as
   schematics, CI run of commit c99903c.
