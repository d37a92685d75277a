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
of 16 thin-oxide NMOS units under thick-oxide cascodes. The units of each
branch sit in enable groups of 1, 1, 2, 4 and 8, and the number of units on
follows the code, so the stage is driven in back-off only as hard as the
lighter load needs. The two drains leave the chip through off-chip chokes to
a lumped combiner and a 50 ohm load. A 5-bit capacitor bank on each drain,
set by the decoder from the code, cancels the susceptance that the combiner
presents in back-off, so each branch keeps its power factor near one. The
last stages of each driver run from vswing, which a replica loop in
bias_replica sets, so the gate swing follows the corner instead of vdd. In
null test mode a detector on a capacitive tap of both drains reads branch
mismatch on one DC test pin.

At the typical corner the IP gives 11.2 dBm into 50 ohm at 44.7 % drain
efficiency from 39.1 mW of supply power, and at code 128 it keeps 58.3 % of
that efficiency (CI run of commit 51f8fd6, extracted pa_core). The block
diagram is shown below.

::

                                 on chip                              │ off chip
                                                                      │
   rf_a ─► driver ─► gate_a0..a4 ─┐                 ┌─ drain_a ───────┼─► choke, pi section ─┐
                                  ├─ pa_core ───────┤   comp_bank     │                      ├─► 50 ohm
   rf_b ─► driver ─► gate_b0..b4 ─┘ (2 x 16 units)  └─ drain_b ───────┼─► choke, pi section ─┘
             ▲ vswing, vbias, gbias1..4                 comp_bank     │
   iref ─► bias_replica ─► gate bias, group feeds, cascode bias       │
   code, test, clk, rst_n ─► decoder ─► word_a, word_b to banks       │
                                     ─► units to drivers and bias     │
                                     ─► en_a, en_b, det_en            │
   env_detector (tap on both drains) ─► test_pin                      │

The IP contains the blocks below.

============  ==================================================================
Block         Contents
============  ==================================================================
driver        Input capacitor, resistive-feedback inverter, NAND enable,
              three-stage chain, and for each unit group a last stage on
              vswing under an enable header, a coupling capacitor of 0.25 pF
              a unit and a gate feed of 10.4 kohm a unit
pa_core       2 x 16 units of sg13_lv_nmos 30/0.13 um under sg13_hv_nmos
              64/0.45 um cascodes in groups of 1, 1, 2, 4 and 8, drawn
              common-centroid by group with dummies
comp_bank     5 binary-weighted MIM capacitors to ground, hv switches driven
              from vdrain
bias_replica  Forty-unit replica for the gate bias (vbias, 400 uA), a switch
              pair on each group's feed node, cascode bias on vdrain, swing
              regulator
env_detector  Tap capacitors on both drains, hv follower behind an RC low-pass
              against a replica behind a CR high-pass, three open-loop stages,
              pin driver
decoder       Step, unit and common-mode tables and test modes into one rank
              of output registers (section 7)
============  ==================================================================

The drawn core is 510 x 57 um, 34 columns at a 14.7 um pitch with dummies at
both ends and each unit group common-centroid about the middle of the row.
Both drain rails are on Metal5, the ten group gate rails on Metal4, and a
guard ring on vss surrounds it (Figure 1). The other leaves are not drawn
yet, and the top cell carries estimated wire loads in their place.


2. Ports
========

The IP has the ports below.

================  =========  ========================================  ===============================
Port              Direction  Description                               Levels
================  =========  ========================================  ===============================
rf_a, rf_b        in         Branch drives at 2.44 GHz, AC-coupled on  Square wave, 0 to 1.2 V open
                             chip                                      circuit through 50 ohm
drain_a, drain_b  out        Branch drains, to the chokes and          DC at vdrain, 0.92 to 1.21 V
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
plain-named nets (word_a4 to word_a0, word_b4 to word_b0, unit3 to unit0,
en_a, en_b and det_en).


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

The null and model benches also run 8 fixed-seed mismatch samples at each
corner. The benches drive rf_a and rf_b with 0 to 1.2 V open-circuit square
waves with 60 ps edges through 50 ohm, each input with a 100 fF pad. The
code clock runs at 100 MHz with 100 ps edges and its first rising edge at
1 ns, and rst_n is released at 0.5 ns. Code and test word change 1 ns
before the clock edge that registers them, and the drives take their new
phases on that same edge. The external network is the one of section 6.2.

The whole-IP benches (peak, function, null, tuning and testpin) simulate
pa_core as its extracted netlist, with each unit's fingers merged, and the
other leaves as schematics. The peak bench runs codes 255 and 128, the
function bench codes 64 to 255 with their unit counts, and the null and
testpin benches hold code 255 in null test mode, so all 16 units of each
branch are on. The block benches (stability, startup, swing_stability,
swing_startup, bank and detector) hold one leaf each and no core, so they
run on the schematic. The model and agreement benches fit the model of
section 8 to transients of the same whole IP, and on the unit groups they
stop before the transient (section 8). The decoder's bench and reset test
run its RTL in Icarus Verilog, and its flow places, routes and times it on
its own (section 7).

Eight crossed corners inside the same ranges were run once outside CI on
the 16-unit stage of the previous landing (deskew_outphaser design notes,
Section 3.5), and not again on the unit groups. Three of them missed rows
that the locked corners met. The worst was a fast NMOS with a slow PMOS at
-40 C and the high supplies, which gave 6.9 dBm of peak output power.


4. Modes
========

The test word sets the mode as the table below gives. Normal mode runs the
amplifier from the code, and the three test modes hold both banks at
mid-scale. In every mode the code sets the number of units k that are on in
each enabled branch.

====  ===================  ====  ====  =======  ===================  ======
test  Mode                 en_a  en_b  Units    word_a, word_b       det_en
====  ===================  ====  ====  =======  ===================  ======
00    Normal               1     1     k(code)  16 + d, 16 - d       0
01    Null test            1     1     k(code)  16, 16               1
10    Branch A alone       1     0     k(code)  16, 16               1
11    Branch B alone       0     1     k(code)  16, 16               1
====  ===================  ====  ====  =======  ===================  ======

Group 0 (1 unit) is on whenever its branch is enabled, and groups 1 to 4
(1, 2, 4 and 8 units) follow bits 0 to 3 of the decoder's unit word, which
is k - 1. The unit table is

    k(code) = ceil(16 (2 a^2/R + G_loss) / (2/R + G_loss)),  a = code/255,

with R = 200 ohm and G_loss = 2.5 mS, and k is never below 5. It gives the
unit counts below.

=====  ==========
Units  Codes
=====  ==========
5      0 to 95
6      96 to 119
7      120 to 138
8      139 to 156
9      157 to 171
10     172 to 185
11     186 to 199
12     200 to 211
13     212 to 223
14     224 to 234
15     235 to 244
16     245 to 255
=====  ==========

The bank words carry a common-mode word c(k) of both banks, which is zero
at every k, so they are 16 + d and 16 - d in normal mode and 16 in the test
modes. An off group's last stage rests low behind its open header, and
bias_replica pulls that group's feed node to vss, so its gates sit at 0 V.

In null test mode the modulator drives the branches in antiphase (phi = 0),
so the output holds only the residual of branch mismatch. The null and
test-pin figures of section 5 are taken at code 255, with all 16 units of
each branch on. A disabled branch has its chain held low, so its gates rest
at their feeds and its drain floats on its choke. While det_en is high, the
swing regulator lowers vswing by about 8 % to keep the drains' second
harmonic at the detector's tap small.

After reset both words are at 16, the unit word is at 15 (16 units), both
enables are low and det_en is low, so both chains are held and the detector
is powered down.


5. Electrical characteristics
=============================

The table gives every row of the specification (the first nineteen) and of
the project, as the CI run of commit 51f8fd6 (``.ci/run`` on a fresh clone)
measured them. Typical is the value at tt, worst is the value nearest its
limit over the four corners, and margin is the worst value's distance to the
limit in the row's unit, negative where the row is missed. For
null_residual both figures are taken over the mismatch samples (sample 2 at
tt). supply_power and function_typical are judged at tt alone. The decoder
rows have no typical value, because the bench and reset test are logic
simulations without corners and the flow times the slow and fast Liberty
corners (section 7). The view names what was simulated. Extracted means the
extracted pa_core with the other leaves as schematics, schematic means a
block bench on the leaf's schematic, model means the model of section 8,
logic means the decoder's RTL in Icarus Verilog, and flow means the decoder
placed and routed by the stock OpenROAD flow.

============================  ================  =======  =======  =================  =======  =========  ======================
Row                           Limit             Typical  Worst    Worst corner       Margin   View       Result
============================  ================  =======  =======  =================  =======  =========  ======================
peak_output_power             min 8 dBm         11.2     8.78     ss_hot             0.777    extracted  met
peak_drain_efficiency         min 30 %          44.7     35.4     ss_hot             5.36     extracted  met
backoff_efficiency_ratio      min 50 %          58.3     57.7     ss_hot             7.68     extracted  met
supply_power                  max 60 mW         39.1     39.1     tt                 20.9     extracted  met
null_residual                 max -30 dBc       -34.5    -32.8    ss_hot, sample 2   2.78     extracted  met
test_pin_separation           min 5 mV          16.9     3.84     ss_hot             -1.16    extracted  **missed**
function_typical              max 1 dB          0.478    0.478    tt                 0.522    extracted  met
function                      max 1 dB          0.478    0.719    ss_hot             0.281    extracted  met
buffer_phase_margin           min 45 deg        60.4     60.4     tt                 15.4     schematic  met
buffer_startup                max 100 ns        0        0        all                100      schematic  met
evm                           max 4 %                                                         model      not measured
average_efficiency            min 25 %                                                        model      not measured (stretch)
model_agreement               max 0.5 dB                                                      model      not measured
decoder_bench                 max 0 failures             0        none               0        logic      met
decoder_reset                 max 0 unknown              0        none               0        logic      met
decoder_route                 max 0 violations           0        none               0        flow       met
decoder_setup_slack           min 0 ns                   5.36     slow               5.36     flow       met
decoder_hold_slack            min 0 ns                   0.105    fast               0.105    flow       met
decoder_clock_period          max 10 ns                  10       none               0        flow       met
drain_tuning                  max 0.1           0.00440  0.0758   ss_hot             0.0242   extracted  met
drain_minimum                 max 0.35 V        0.324    0.573    ff_cold            -0.223   extracted  **missed**
null_nominal                  max -45 dBc       -59.9    -57.2    ss_hot             12.2     extracted  met
swing_phase_margin            min 45 deg        60.5     52.1     ff_cold            7.10     schematic  met
swing_startup                 max 100 ns        0        32.3     ss_hot             67.8     schematic  met
gate_settling_peak            -10 to 10 mV      1.72     11.8     ss_cold            -1.79    extracted  **missed**
gate_settling_function        -10 to 10 mV      1.20     -18.9    ss_cold            -8.89    extracted  **missed**
detector_settling             max 30 ns         20.9     29.9     ss_hot             0.0730   schematic  met
cascode_stress_null           max 3 V           2.40     2.62     ff_cold            0.384    extracted  met
cascode_gate_stress_null      max 3 V           1.86     1.98     ff_cold            1.02     extracted  met
thin_stress_null              max 1.6 V         1.07     1.20     ff_cold            0.397    extracted  met
cascode_stress_peak           max 3 V           2.45     2.45     ff_cold            0.549    extracted  met
thin_stress_peak              max 1.6 V         1.07     1.20     ff_cold            0.397    extracted  met
bank_stress_null              max 3 V           2.38     2.56     ff_cold            0.436    extracted  met
bank_gate_stress_null         max 3 V           2.09     2.26     ff_cold            0.737    extracted  met
bank_switch_stress            max 3 V           2.73     2.84     ff_cold            0.158    schematic  met
bank_switch_gate_stress       max 3 V           2.35     2.44     ff_cold            0.556    schematic  met
drain_capacitance             max 1.5 pF        1.67     1.73     ss_hot             -0.231   extracted  **missed**
drain_fundamental_tracking    max 10 %          32.2     38.1     ss_hot             -28.1    extracted  **missed**
drain_phase_tracking          max 10 deg        40.7     43.7     ss_cold            -33.7    extracted  **missed**
thin_stress_function          max 1.6 V         1.16     1.30     ff_cold            0.299    extracted  met
cascode_stress_function       max 3 V           2.22     2.29     ss_cold            0.707    extracted  met
cascode_gate_stress_function  max 3 V           1.53     1.53     tt                 1.47     extracted  met
============================  ================  =======  =======  =================  =======  =========  ======================

evm, average_efficiency and model_agreement are not measured in that run.
The model describes one source a branch at one unit count, and its parameter
transient on the unit groups runs 5 units in the probe and null segments and
16 in the peak segment, so its fit refuses the plan before the transient
runs (section 8). average_efficiency is a stretch row, which is printed and
gates nothing. The run's own table marks every row of the analog benches "on
the schematic", because four of the five leaves have no layout yet,
although pa_core ran extracted in every whole-IP bench.

supply_power is the power drawn from vdd and vdrain by the analog IP at code
255. The whole-IP benches run the decoder as logic, so its power is not part
of that figure. The flow gives the decoder 0.166 mW at the fast corner with
the flow's default switching activities.

Seven rows are missed in that run, one of the specification and six of the
project. The test-pin separation misses at ss_hot alone, where the detector
chain's gain is lowest. The drain minimum misses at ff_cold, where vswing is
held at 0.75 V so that the function row is met there, and at ss_hot
(0.400 V), where the cascodes leave the stage current-limited at code 255.
Both gate settling rows miss at ss_cold. The gate mean follows the swing
regulator's settling after the enables, and a group turned on within a
segment settles its gates through feed-node switches that sit near
threshold at vdd 1.08 V. The drain capacitance misses at every corner (1.61
to 1.73 pF). Both drain tracking rows miss at every corner, because the bank
step saturates at d = 15 from code 102 to code 233, so the compensation is
short over most of the range. The attempts on these rows are recorded in
the deskew_outphaser design notes, Sections 3.4 and 6.

The back-off ratio is met at every corner (57.7 to 60.0 %). Code 128 runs 7
units, and its drains swing less than at code 255, so the chokes take less.
The stage efficiency at code 128 is 0.65 to 0.73 of its value at code 255.

The peak and function benches also print the figures below, which no row
judges (same run, extracted pa_core). Stage efficiency is the combiner's
input power over the drain supply power less the chokes' loss, banks
included. The source resistance fit is the full array's R_S for which the
encoding's own relation (R_S 16/k with the units on, and the measured
residual) best fits the function bench's amplitudes, so a stage that
follows the table reads 9 ohm. Its row was recomputed by the committed
fit from that run's function amplitudes, because the bench's printed
figure there still fitted a relation without the units.

=========================================  =====  =======  ======  =======
Figure                                     tt     ss_cold  ss_hot  ff_cold
=========================================  =====  =======  ======  =======
Output power at code 128, dBm              5.10   4.57     2.76    4.28
Drain efficiency at code 128, %            26.1   26.9     20.4    23.8
Stage efficiency at code 255, %            52.7   53.8     40.9    46.1
Stage efficiency at code 128, %            35.4   35.4     26.5    33.5
Supply power at code 255, mW               39.1   32.5     29.3    40.0
Drain A fundamental at code 255, V         1.21   1.12     0.921   1.13
Drain A fundamental at code 128, V         1.10   0.972    0.817   1.10
Drain B fundamental at code 128, V         0.895  0.777    0.657   0.892
vswing in normal mode, V                   0.874  0.957    0.965   0.746
Source resistance fit (function), ohm      6.43   15.4     9.70    2.12
=========================================  =====  =======  ======  =======

The drawn core also has its own sign-off configuration, whose results in the
same CI run are given below. Its one row simulates pa_core alone on the
chokes and combiner of section 6.2, each gate group driven through its
share of 50 ohm and of a 4 pF coupling capacitor as the drivers would, at
tt.

==================  ================  ===============================================  ======
Check               Limit             Result                                           Status
==================  ================  ===============================================  ======
DRC                 no violation      no violation                                     met
LVS                 match             64 devices and 14 ports match                    met
Extraction                            1881 fF of wiring, fingers merged into units     met
core_null_residual  max -30 dBc       -53.5 dBc worst of 8 samples (sample 3)          met
==================  ================  ===============================================  ======


6. Application information
==========================

6.1 Drive phases
----------------

The modulator drives rf_a and rf_b with constant-envelope square waves at
2.44 GHz whose phases follow the code. For an outphasing angle phi, drive A
leads by 90 deg - phi and drive B lags by 90 deg - phi, so the drives are in
phase at code 255 and in antiphase at code 0. On top of that angle the
modulator leads both drives by 60 deg times 1 - (code/255)^2, which is
zero at code 255 and 60 deg at code 0. This common lead is the drains'
AM-PM angle that the model fitted at the typical corner on the 16-unit stage
of the previous landing, and it has not been fitted again for the unit
groups. The angle phi, the bank step d and the unit count k of each code
come from the same encoding as the decoder's tables (section 7). The table
gives the drives at a few codes, including the three amplitudes of 16-QAM
(85, 190 and 255).

====  ========  ==  =====  ================  =================  =================
Code  phi, deg  d   Units  Common lead, deg  Drive A lead, deg  Drive B lead, deg
====  ========  ==  =====  ================  =================  =================
255   90.0      0   16     0.0               0.0                0.0
224   64.3      15  14     13.7              39.4               -12.0
190   54.7      15  11     26.7              62.0               -8.6
128   30.6      15  7      44.9              104.3              -14.6
85    16.0      12  5      53.3              127.3              -20.7
32    5.3       4   5      59.1              143.7              -25.6
0     0.0       0   5      60.0              150.0              -30.0
====  ========  ==  =====  ================  =================  =================

6.2 Combiner and chokes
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
Choke                              2.46 nH, Q 20           vdrain to each drain
Pads                               100 fF                  Each drain, RF input, test_pin
Test-pin load                      1 Mohm parallel 10 pF   test_pin to ground
iref source                        10 uA, 1 Mohm, 100 fF   Into iref
=================================  ======================  ==============================

The chokes resonate at 2.44 GHz with 1.73 pF, the on-chip capacitance of
each drain and its pad at the peak drain swing (1.61 to 1.73 pF over the
corners, drain_capacitance row). They must not resonate the combiner's end
capacitor as well, because that capacitor belongs to its quarter-wave
section. Chokes tuned with it leave about -j9 mS on each drain at every code
(deskew_outphaser design review, Section 1, finding 1). The drain_tuning row
checks the tuning with in-phase drives, all 16 units on and both banks at
mid-scale.

6.3 Test pin
------------

The test pin reads the residual of branch mismatch in null test mode. A
reading is taken as follows.

1. Set the test word to 01 and the code to 255, and drive the branches in
   antiphase.
2. Wait for the pin to settle after det_en rises (the detector_settling row).
   The benches take the pin's mean over the last 2 ns of a 40 ns run.
3. Take the same reading with both drives held low. The pin reading is RF on
   less RF off.

The reading falls as the residual grows, at every corner and for a skew of
either sign, a gain error, or both (Figure 3, CI run of commit 51f8fd6,
extracted pa_core). The reading itself depends on the corner. It lies between -153 and -108 mV at ff_cold and between 78 and 110 mV at
ss_cold, so readings are compared on the same part rather than against a
fixed threshold.

Branch gain and phase mismatch come from null readings taken while the
modulator skews drive B by +D and then by -D. For a gain error eps and a skew
delta, both small and with the angles in radians, the squared residual goes
as eps^2 + (delta + D)^2 and eps^2 + (delta - D)^2, so the difference of
the pair gives delta and its sum then gives eps. The residuals are read at
the output, each over the output at code 255, since the pin orders
residuals as the load does but has no scale of its own. A third reading
with no added skew fixes the scale of the relation. On a sample of known
mismatch of the 16-unit stage the pair alone gave the gain error (3.03 %
against 3.04 % from all three readings), but the skew only with the third
reading (deskew_outphaser design notes, Section 3.6).

The branch-alone modes (test words 10 and 11) only show that each branch is
alive. The active drain clips, the idle drain follows it through the
combiner, and what the tap and the output then show depends mostly on the
idle choke's loss. On the 16-unit stage the pin sat at its floor in those
modes (deskew_outphaser design notes, Section 3.6).


7. Decoder
==========

The decoder turns the code into the two bank words and the unit word, and
the test word into the enables. It is written in SystemVerilog and, in the
whole-IP benches, runs in Icarus Verilog inside ngspice through d_cosim,
with its outputs entering the analog through bridges with 50 ps edges. Its
ports are given below.

=======  =========  =====  ===========================================  ======
Port     Direction  Width  Description                                  Reset
=======  =========  =====  ===========================================  ======
clk      in         1      Code clock, rising edge
rst_n    in         1      Asynchronous reset, active low
code     in         8      Amplitude code
test     in         2      Test word (section 4)
word_a   out        5      Bank A word, 16 + d in normal mode           16
word_b   out        5      Bank B word, 16 - d in normal mode           16
units    out        4      Unit word k - 1, bit g enables group g + 1   15
                           of both branches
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
Output alignment                 Both words, the unit word, both enables and det_en
                                 change on the same rising clk edge
Clock period                     10 ns at least (decoder_clock_period row)
Reset                            Asserted asynchronously by rst_n low, released
                                 without synchronization
===============================  ==================================================

The decoder's tables are generated from the encoding, which gives each code
its angle phi, its step d and its unit count k (section 4). With k units
on, a branch is taken as the full array's source behind R_S 16/k, with
R_S = 9 ohm, and phi inverts the compensated relation for that source (The
Outphasing RF Power Amplifier, Section III-B, eq. (10)). Each code is aimed
lower by the output error that the table of R_S alone left at the function
bench's codes, the mean of the four corners, interpolated in code (1.86 dB
up to code 64, 0.69 dB at 96, -0.41 dB at 128, -0.08 dB at 160, -0.86 dB at
192, -0.27 dB at 224 and 0 at 255). The step is
d = round(1.45 sin(2 phi) / (omega0 R C_lsb)), saturated at 15, with
R = 200 ohm and C_lsb = 1 / (15 omega0 R), 21.7 fF. The factor 1.45 raises
the step because the drains stand further apart than the drives' angle. The
same encoding gives the modulator's drive phases (section 6.1).

The decoder's self-checking bench runs every code in every test state and
then a fixed-seed random sequence with asynchronous resets. It checks both
words, the unit word, both enables and det_en one clock after their inputs,
and that no output moves between clock edges, against tables written from
the encoding at run time, 6059 checks in all. The reset test holds rst_n
low with unknown inputs and counts the outputs that are unknown. Both run in
Icarus Verilog. The stock OpenROAD flow synthesizes, places and routes the
decoder on its own and times it at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with 5 % derates on cells and nets.
Synthesis ties word_a4 high and merges word_b0 with word_a0, which are
always equal, so 15 flip-flops remain, in 2077 um^2 of standard cells.
Every decoder row of section 5 is met in the CI run of commit 51f8fd6, with
the worst setup slack at the slow corner and the worst hold slack at the
fast corner. The routed decoder is not yet part of the IP's layout.


8. Model
========

The behavioural model gives the output phasor, the output power and the
drain efficiency at every code, and from them the EVM and average efficiency
of 16-QAM. Each branch is a voltage E behind a real source resistance R_S,
the source of The Outphasing RF Power Amplifier, Section III-B, with the
drain's own capacitance tuned out by its choke at words 16. Each bank adds
its measured admittance step at its word, the two drains are coupled by a
measured transadmittance, and each source turns by its own AM-PM angle
times 1 - (code/255)^2. The chokes, pads and lumped combiner of section 6.2
are solved at 2.44 GHz, and the drain supply power is fitted as
P_0 + P_rf / eta_1, where P_rf is the RF power out of both drains.

The parameters come from one transient of the whole IP at each corner, and
in the model bench at each of the 8 mismatch samples too. Probe segments
with the drives held low give the idle drains' admittance, their coupling
and the bank steps, and a peak segment at code 255 and a null segment give
each branch's E, R_S and AM-PM angle and the supply fit. The model bench
prints the EVM and the average efficiency, and the agreement bench compares
the model with the transistors at codes 255 down to 32.

The model holds one source a branch at one unit count. On the unit groups
its transient runs 5 units in the probe and null segments (6 in the highest
probes) and 16 in the peak segment, so the fit refuses the plan before the
transient runs, and evm, average_efficiency and model_agreement are not
measured in the CI run of commit 51f8fd6. A model of the scaled stage is
not built. On the 16-unit stage of the previous landing (CI run of commit
5a7962c) the model gave an EVM of 3.74 % at tt without mismatch and
9.11 % at the worst sample (ss_cold, sample 1), an average efficiency of
22.5 to 26.4 % over the corners, and a model agreement of 1.41 dB at worst
(ss_cold), so evm and model_agreement missed their limits there. Figures 5
and 6 are of that stage and that run, and do not describe the unit groups.
The attempts on both rows are recorded in the deskew_outphaser design notes,
Section 5.3.


9. Figures
==========

Figures 2 to 4 are drawn by ``make plots`` from the run folder of the CI run
of commit 51f8fd6. Figures 5 and 6 were drawn the same way from the CI run
of commit 5a7962c, on the 16-unit stage, and can't be drawn again until the
model measures the unit groups. Figure 1 is drawn by ``make
layout-picture`` from the GDS of the drawn core as landed, which the CI run
of commit 51f8fd6 passed through DRC and LVS (section 5).

.. figure:: pa_core_layout.png
   :width: 100%

   Figure 1. Drawn pa_core, 510 x 57 um, with the unit groups
   common-centroid about the middle of the row. Layout view.

.. figure:: null_residual.png

   Figure 2. Null residual at code 255 (16 units) of each of the 8 mismatch
   samples and of the core without mismatch at every corner, against the
   -30 dBc limit of null_residual. Extracted pa_core with the other leaves
   as schematics, CI run of commit 51f8fd6.

.. figure:: testpin_shift.png

   Figure 3. Test-pin reading (RF on less RF off) against the null residual,
   for residuals trimmed to -30 and -40 dBc by a skew of drive B of either
   sign, a gain error from a shunt on drain B, and both. Extracted pa_core
   with the other leaves as schematics, CI run of commit 51f8fd6.

.. figure:: peak_codes.png

   Figure 4. Output power and drain efficiency at codes 128 (7 units) and
   255 (16 units) at every corner (peak bench). Extracted pa_core with the
   other leaves as schematics, CI run of commit 51f8fd6.

.. figure:: agreement_power.png

   Figure 5. Output power and drain efficiency against code at every corner
   (agreement bench) on the 16-unit stage of the previous landing. The
   solid curves are the transistors, extracted pa_core with the other leaves
   as schematics, and the dashed curves are the model fitted to the same
   transient. CI run of commit 5a7962c.

.. figure:: agreement_error.png

   Figure 6. Output power of the model less that of the transistors at every
   code and corner (agreement bench) on the 16-unit stage of the previous
   landing, against the 0.5 dB limit of model_agreement. Model against
   extracted pa_core with the other leaves as schematics, CI run of commit
   5a7962c.
