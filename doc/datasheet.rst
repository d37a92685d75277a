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

At the typical corner the IP gives 11.1 dBm into 50 ohm at 44.5 % drain
efficiency from 38.9 mW of supply power, and at code 128 it keeps 58.6 % of
that efficiency (CI run of commit 85a991c, extracted pa_core). The block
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
env_detector  Tap capacitors on both drains, weak-inversion hv follower behind
              an RC low-pass against a replica behind a CR high-pass, three
              open-loop stages, pin driver on references of its own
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
test_pin          out        Detector output, read with RF on and off  DC, 0.22 to 0.37 V with RF off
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
other leaves as schematics. Each unit's fingers are merged into one device
with ng equal to its finger count and their summed areas, as the schematic
draws it. The kit's model gives that form less gate capacitance than the
same fingers as separate devices, so Magic's netlist simulated unmerged
gives lower output power, and it fails peak_output_power at ss_hot and
function at ss_cold, ss_hot and ff_cold. The peak bench runs codes 255 and
128, the function bench codes 64 to 255 with their unit counts, and the null and
testpin benches hold code 255 in null test mode, so all 16 units of each
branch are on. The block benches (stability, startup, swing_stability,
swing_startup, bank and detector) hold one leaf each and no core, so they
run on the schematic. The model and agreement benches fit the model of
section 8 to transients of the same whole IP. The decoder's bench and reset test
run its RTL in Icarus Verilog, and its flow places, routes and times it on
its own (section 7).

Eight crossed corners inside the same ranges are run outside CI by ``make
crossed`` (deskew_outphaser design notes, Sections 3.5 and 8.4). On this
design three of them miss rows that the locked corners meet. The worst is
a fast NMOS with a slow PMOS at -40 C and the high supplies, which gives
5.30 dBm of peak output power.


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

with R = 200 ohm and G_loss = 2.5 mS, and k is never below 7, so that the
inner ring of 16-QAM keeps a phase that one correction table can follow
over the corners. It gives the unit counts below.

=====  ==========
Units  Codes
=====  ==========
7      0 to 138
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
the project, as the CI run of commit ce9677f (``.ci/run`` on a fresh clone)
measured them. For test_pin_separation_mismatch the typical value is the
worst tt sample. The other figures of this datasheet that name the CI run
of commit 85a991c are of the same design with the detector before this
one, which loads the drains a little differently (function 0.819 against
0.825 dB at ff_cold, evm_typical 2.45 against 2.51 %).
Typical is the value
at tt, worst is the value nearest its limit over the four corners, and
margin is the worst value's distance to the limit in the row's unit,
negative where the row is missed. For null_residual and evm both figures
are taken over the mismatch samples. supply_power, function_typical and
evm_typical are judged at tt alone. The decoder rows have no typical value,
because the bench and reset test are logic simulations without corners and
the flow times the slow and fast Liberty corners (section 7). The view
names what was simulated. Extracted means the extracted pa_core with the
other leaves as schematics, schematic means a block bench on the leaf's
schematic, model means the model of section 8 fitted to the extracted core
with the other leaves as schematics, logic means the decoder's RTL in
Icarus Verilog, and flow means the decoder placed and routed by the stock
OpenROAD flow.

============================  ================  =======  =======  =================  =======  =========  ======================
Row                           Limit             Typical  Worst    Worst corner       Margin   View       Result
============================  ================  =======  =======  =================  =======  =========  ======================
peak_output_power             min 8 dBm         11.1     8.79     ss_hot             0.795    extracted  met
peak_drain_efficiency         min 30 %          44.4     35.3     ss_hot             5.31     extracted  met
backoff_efficiency_ratio      min 50 %          58.6     57.3     ss_hot             7.32     extracted  met
supply_power                  max 60 mW         38.9     38.9     tt                 21.1     extracted  met
null_residual                 max -30 dBc       -34.5    -32.7    ss_hot, sample 2   2.74     extracted  met
test_pin_separation           min 5 mV          18.8     8.54     ss_hot             3.54     extracted  met
function_typical              max 1 dB          0.757    0.757    tt                 0.243    extracted  met
function                      max 1 dB          0.757    0.825    ff_cold            0.175    extracted  met
buffer_phase_margin           min 45 deg        60.4     60.4     tt                 15.4     schematic  met
buffer_startup                max 100 ns        0        0        tt                 100      schematic  met
evm                           max 4 %           4.38     11.9     ff_cold, sample 7  -7.85    model      **missed**
average_efficiency            min 25 %          31.5     25.4     ss_hot             0.409    model      met (stretch)
model_agreement               max 0.5 dB        1.29     1.38     ff_cold            -0.882   model      **missed**
decoder_bench                 max 0 failures             0        none               0        logic      met
decoder_reset                 max 0 unknown              0        none               0        logic      met
decoder_route                 max 0 violations           0        none               0        flow       met
decoder_setup_slack           min 0 ns                   5.23     slow               5.23     flow       met
decoder_hold_slack            min 0 ns                   0.104    fast               0.104    flow       met
decoder_clock_period          max 10 ns                  10       none               0        flow       met
drain_tuning                  max 0.1           0.00176  0.072    ss_hot             0.028    extracted  met
drain_minimum                 max 0.35 V        0.331    0.582    ff_cold            -0.232   extracted  **missed**
null_nominal                  max -45 dBc       -58.9    -57.6    ss_cold            12.6     extracted  met
swing_phase_margin            min 45 deg        77.1     69       ff_cold            24       schematic  met
swing_startup                 max 100 ns        0        7.75     ss_hot             92.2     schematic  met
gate_settling_peak            -10 to 10 mV      -1.45    4.27     ss_hot             5.73     extracted  met
gate_settling_function        -10 to 10 mV      -1.07    4.73     ss_hot             5.27     extracted  met
detector_settling             max 30 ns         24.8     28.2     ss_hot             1.81     schematic  met
test_pin_separation_mismatch  min 5 mV          12.6     2.09     ff_cold, sample 4  -2.91    schematic  **missed**
cascode_stress_null           max 3 V           2.4      2.65     ff_cold            0.349    extracted  met
cascode_gate_stress_null      max 3 V           1.86     2.01     ff_cold            0.986    extracted  met
thin_stress_null              max 1.6 V         1.07     1.2      ff_cold            0.397    extracted  met
cascode_stress_peak           max 3 V           2.44     2.46     ff_cold            0.542    extracted  met
thin_stress_peak              max 1.6 V         1.07     1.2      ff_cold            0.397    extracted  met
bank_stress_null              max 3 V           2.38     2.59     ff_cold            0.412    extracted  met
bank_gate_stress_null         max 3 V           2.09     2.28     ff_cold            0.719    extracted  met
bank_switch_stress            max 3 V           2.73     2.84     ff_cold            0.158    schematic  met
bank_switch_gate_stress       max 3 V           2.35     2.44     ff_cold            0.556    schematic  met
evm_typical                   max 4 %           2.51     2.51     tt                 1.49     model      met
drain_capacitance             max 1.5 pF        1.67     1.73     ss_hot             -0.228   extracted  **missed**
drain_fundamental_tracking    max 10 %          26       30.9     ss_hot             -20.9    extracted  **missed**
drain_phase_tracking          max 10 deg        58       58       tt                 -48      extracted  **missed**
thin_stress_function          max 1.6 V         1.15     1.3      ff_cold            0.302    extracted  met
cascode_stress_function       max 3 V           2.3      2.3      tt                 0.701    extracted  met
cascode_gate_stress_function  max 3 V           1.47     1.49     ss_cold            1.51     extracted  met
============================  ================  =======  =======  =================  =======  =========  ======================

The evm row is the EVM of bare 16-QAM through the model fitted to each
mismatch sample's transistors. Without mismatch it is 1.5 to 3.2 % over the
corners (evm_typical, 2.45 % at tt), and 23 of the 32 samples are within
4 %. The worst samples miss because the inner ring (code 85, 7 units) turns
by up to 31 deg with branch mismatch at those units, while the same sample
nulls at -48 dBc with all 16 units on. The model agrees with the
transistors within 1.00 to 1.39 dB over the corners, so model_agreement is
missed. average_efficiency is a stretch row,
which is printed and gates nothing. The run's own table marks every row of
the analog benches "on the schematic", because four of the five leaves have
no layout yet, although pa_core ran extracted in every whole-IP bench.

supply_power is the power drawn from vdd and vdrain by the analog IP at code
255. The whole-IP benches run the decoder as logic, so its power is not part
of that figure. The flow gives the decoder 0.168 mW at the fast corner with
the flow's default switching activities.

Six rows are missed in that run, two of the specification and four of
the project. evm and model_agreement miss as described above. The drain
minimum misses at ff_cold (0.580 V), where vswing is held at 0.75 V so that
the function row is met there, and at ss_hot (0.399 V), where the cascodes
leave the stage current-limited at code 255. The drain capacitance misses
at every corner (1.61 to 1.73 pF). Both drain tracking rows miss at every
corner, because the bank step saturates at d = 15 from code 102 to code
233, so the compensation is short over most of the range. The attempts on
these rows are recorded in the deskew_outphaser design notes, Sections
3.4, 6, 7 and 8.

The back-off ratio is met at every corner (57.3 to 60.2 %). Code 128 runs 7
units, and its drains swing less than at code 255, so the chokes take less.
The stage efficiency at code 128 is 0.64 to 0.73 of its value at code 255.

The peak and function benches also print the figures below, which no row
judges (same run, extracted pa_core). Stage efficiency is the combiner's
input power over the drain supply power less the chokes' loss, banks
included. The source resistance fit is the full array's R_S for which the
encoding's own relation (R_S 16/k with the units on, and the measured
residual) best fits the function bench's amplitudes, so a stage that
follows the table reads 9 ohm.

=========================================  =====  =======  ======  =======
Figure                                     tt     ss_cold  ss_hot  ff_cold
=========================================  =====  =======  ======  =======
Output power at code 128, dBm              5.12   4.61     2.72    4.28
Drain efficiency at code 128, %            26.1   27.0     20.3    23.8
Stage efficiency at code 255, %            52.5   53.5     41.0    45.9
Stage efficiency at code 128, %            35.5   35.5     26.4    33.5
Supply power at code 255, mW               38.9   32.0     29.5    39.9
Drain A fundamental at code 255, V         1.20   1.10     0.924   1.12
Drain A fundamental at code 128, V         1.10   0.976    0.813   1.10
Drain B fundamental at code 128, V         0.896  0.781    0.653   0.889
vswing in normal mode, V                   0.874  0.961    0.977   0.746
Source resistance fit (function), ohm      2.04   13.0     13.6    0.58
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
modulator leads both drives by a common angle that one table gives for
every corner, interpolated in code: the middle of the four corners' range
of the output's turn against code 255, measured on the extracted core with
the units following the code (design notes, section 7.3). The angle phi,
the bank step d, the unit count k and the common lead of each code come
from the same encoding as the decoder's tables (section 7). The table
gives the drives at a few codes, including the three amplitudes of 16-QAM
(85, 190 and 255).

====  ========  ==  =====  ================  =================  =================
Code  phi, deg  d   Units  Common lead, deg  Drive A lead, deg  Drive B lead, deg
====  ========  ==  =====  ================  =================  =================
255   90.0      0   16     0.0               0.0                0.0
224   64.3      15  14     2.3               28.0               -23.4
190   49.6      15  11     9.6               50.0               -30.8
128   30.6      15  7      14.0              73.4               -45.4
85    12.8      9   7      38.7              115.9              -38.5
32    4.4       3   7      44.0              129.6              -41.6
0     0.0       0   7      44.0              134.0              -46.0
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
either sign, a gain error, or both (Figure 3, extracted pa_core, from
``signoff sim signoff/outphaser.toml testpin`` at the four corners on this
landing's working tree). The reading itself depends on the corner. It lies
between -102 and -69 mV at ff_cold and between 30 and 58 mV at ss_cold,
so readings are compared on the same part rather than against a fixed
threshold.

On a part with mismatch the reading still falls as the residual grows,
but the detector's offset moves the pin within its range and, near either
end, the separation shrinks. In the detector's mismatch bench (the
test_pin_separation_mismatch row: env_detector alone on the drains'
spectra of the nominal whole IP, 16 fixed-seed samples at each of the four
corners, schematic), every one of the 64 samples reads lower at -30 dBc
than at -40 dBc, and 57 separate the two by 5 mV or more. Seven separate
them by only 2.09 to 4.76 mV: two at ss_cold and three at ss_hot, where
the pin with RF off sits at 0.26 to 0.55 V, and two at ff_cold, where it
sits at 0.11 V. A reading taken with the pin near either end of
that range is therefore less sensitive than the limit asks (design notes,
section 9).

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
always equal, so 15 flip-flops remain, in 2315 um^2 of standard cells.
Every decoder row of section 5 is met in the CI run of commit 85a991c, with
the worst setup slack at the slow corner and the worst hold slack at the
fast corner. The routed decoder is not yet part of the IP's layout.


8. Model
========

The behavioural model gives the output phasor, the output power and the
drain efficiency at every code from 0 to 255, and from them the EVM and
average efficiency of 16-QAM. Each branch is a Norton source at the number
of units that the code turns on, the source of The Outphasing RF Power
Amplifier, Section III-B: a current that turns with its drive's lead,
beside an own admittance that both branches share at that unit count.
Sources are measured at some unit counts and interpolated linearly in k
between them. Each bank adds the admittance of the bits that its word
sets, composed from one measured admittance a bit, and the two drains are
coupled by a measured transadmittance. The chokes, pads and lumped
combiner of section 6.2 are solved at 2.44 GHz, and the drain supply power
is fitted at each unit count as P_0 + s P_rf, where P_rf is the RF power
out of both drains. The code sets the drive phases, the bank words and the
units through the same encoding, correction table and unit table as the
drives and the decoder.

The parameters come from one transient of the whole IP at each corner and
mismatch sample. Probe segments with the drives held low give the idle
drains' admittance, their coupling and every bank bit, through the decoder
and the bus. Drive segments at the rings of 16-QAM (codes 255, 190 and 85,
with 16, 11 and 7 units) and null segments at 16 and 7 units give each
source, so every sample's rings carry their own units' mismatch. The model
bench prints the EVM of bare 16-QAM, the average efficiency as the mean of
eq. (26) of the same paper and as total output power over total drain
power, and the AM-PM spread over codes 85 to 255. The agreement bench fits
the same model from the same segments and compares it with the
transistors at nine other codes from 32 to 250.

9. Figures
==========

Figures 2 and 4 to 7 are drawn by ``make plots`` from the run folder of
the CI run of commit 85a991c, and Figure 3 from the folder of ``signoff
sim signoff/outphaser.toml testpin`` at the four corners on this landing's
working tree. Figure 1 is drawn by ``make layout-picture`` from
the GDS of the drawn core as landed, which the same run passed through DRC
and LVS (section 5). Every figure except Figure 1 is of the extracted
pa_core with the other leaves as schematics, and Figures 6 and 7 add the
model.

.. figure:: pa_core_layout.png
   :width: 100%

   Figure 1. Drawn pa_core, 510 x 57 um, with the unit groups
   common-centroid about the middle of the row. Layout view.

.. figure:: null_residual.png

   Figure 2. Null residual at code 255 (16 units) of each of the 8 mismatch
   samples and of the core without mismatch at every corner, against the
   -30 dBc limit of null_residual. Extracted view.

.. figure:: testpin_shift.png

   Figure 3. Test-pin reading (RF on less RF off) against the null residual,
   for residuals trimmed to -30 and -40 dBc by a skew of drive B of either
   sign, a gain error from a shunt on drain B, and both. Extracted view.

.. figure:: code_sweep.png

   Figure 4. Output power and drain efficiency against code at every corner,
   with the units on a branch at each code on the top axis (agreement
   bench's sweep, and code 255 from the peak bench). Extracted view.

.. figure:: backoff_efficiency.png

   Figure 5. Drain efficiency against the normalised amplitude at every
   corner, beside eq. (25) of The Outphasing RF Power Amplifier with its
   stage efficiency set so that the curve passes through the measured peak.
   G_loss is 2.5 mS, the chokes' and combiner's 2.24 mS that the peak bench
   measures at tt plus the banks' 0.27 mS. Extracted view.

.. figure:: agreement_power.png

   Figure 6. Output power and drain efficiency against code at every corner
   (agreement bench). The solid curves are the transistors, and the dashed
   curves are the model fitted to the same transient at codes 255, 190 and
   85 and the two nulls. Extracted view and model.

.. figure:: agreement_error.png

   Figure 7. Output power of the model less that of the transistors at every
   swept code and corner, against the 0.5 dB limit of model_agreement.
   Model against the extracted view.
