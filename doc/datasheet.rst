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
efficiency from 43.5 mW of supply power (CI run of commit 5a7962c, extracted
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
(Figure 1). The other leaves are not drawn yet, and the top cell carries
estimated wire loads in their place.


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

The null and model benches also run 8 fixed-seed mismatch samples at each
corner. The benches drive rf_a and rf_b with 0 to 1.2 V open-circuit square
waves with 60 ps edges through 50 ohm, each input with a 100 fF pad. The
code clock runs at 100 MHz with 100 ps edges and its first rising edge at
1 ns, and rst_n is released at 0.5 ns. Code and test word change 1 ns
before the clock edge that registers them, and the drives take their new
phases on that same edge. The external network is the one of section 6.2.

The whole-IP benches (peak, function, null, tuning and testpin) simulate
pa_core as its extracted netlist, with each unit's fingers merged, and the
other leaves as schematics. The block benches (stability, startup,
swing_stability, swing_startup, bank and detector) hold one leaf each and no
core, so they run on the schematic. The model and agreement benches fit the
model of section 8 to transients of the same whole IP, with pa_core
extracted. The decoder's bench and reset test run its RTL in Icarus Verilog,
and its flow places, routes and times it on its own (section 7).

Eight crossed corners inside the same ranges were run once outside CI
(deskew_outphaser design notes, Section 3.5), before the AM-PM correction of
section 6.1, which leaves code 255 unchanged. Three of them miss rows that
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
the project, as the CI run of commit 5a7962c (``.ci/run`` on a fresh clone)
measured them. Typical is the value at tt, worst is the value nearest its
limit over the four corners, and margin is the worst value's distance to the
limit in the row's unit, negative where the row is missed. For null_residual
and evm both figures are taken over the mismatch samples. supply_power and
function_typical are judged at tt alone. The decoder rows have no typical
value, because the bench and reset test are logic simulations without
corners and the flow times the slow and fast Liberty corners (section 7).
The view names what was simulated. Extracted means the extracted
pa_core with the other leaves as schematics, model means the model of
section 8 fitted to that same circuit, logic means the decoder's RTL in
Icarus Verilog, and flow means the decoder placed and routed by the stock
OpenROAD flow.

========================  ================  =======  =======  =================  =======  ================  ============================
Row                       Limit             Typical  Worst    Worst corner       Margin   View              Result
========================  ================  =======  =======  =================  =======  ================  ============================
peak_output_power         min 8 dBm         12.0     10.3     ss_hot             2.31     extracted         met
peak_drain_efficiency     min 30 %          45.7     39.4     ss_hot             9.44     extracted         met
backoff_efficiency_ratio  min 50 %          26.3     26.3     tt                 -23.7    extracted         **missed**
supply_power              max 60 mW         43.5     43.5     tt                 16.5     extracted         met
null_residual             max -30 dBc       -35.2    -33.8    ss_hot, sample 2   3.75     extracted         met
test_pin_separation       min 5 mV          20.5     4.85     ss_hot             -0.147   extracted         **missed**
function_typical          max 1 dB          0.850    0.850    tt                 0.150    extracted         met
function                  max 1 dB          0.850    0.861    ss_hot             0.139    extracted         met
buffer_phase_margin       min 45 deg        60.4     60.4     tt                 15.4     schematic         met
buffer_startup            max 100 ns        0        0        all                100      schematic         met
evm                       max 4 %           5.68     9.11     ss_cold, sample 1  -5.11    model             **missed**
average_efficiency        min 25 %          24.9     22.5     ff_cold            -2.52    model             **missed** (stretch)
model_agreement           max 0.5 dB        0.279    1.41     ss_cold            -0.908   model, extracted  **missed**
decoder_bench             max 0 failures             0        none               0        logic             met
decoder_reset             max 0 unknown              0        none               0        logic             met
decoder_route             max 0 violations           0        none               0        flow              met
decoder_setup_slack       min 0 ns                   5.38     slow               5.38     flow              met
decoder_hold_slack        min 0 ns                   0.106    fast               0.106    flow              met
decoder_clock_period      max 10 ns                  10       none               0        flow              met
drain_tuning              max 0.1           0.00137  0.0752   ss_hot             0.0248   extracted         met
drain_minimum             max 0.35 V        0.252    0.513    ff_cold            -0.163   extracted         **missed**
null_nominal              max -45 dBc       -56.0    -56.0    tt                 11.0     extracted         met
swing_phase_margin        min 45 deg        60.5     52.1     ff_cold            7.10     schematic         met
swing_startup             max 100 ns        0        22.8     ss_hot             77.2     schematic         met
gate_settling_peak        -10 to 10 mV      6.40     15.0     ss_cold            -4.99    extracted         **missed**
gate_settling_function    -10 to 10 mV      6.49     14.3     ss_hot             -4.32    extracted         **missed**
detector_settling         max 30 ns         20.9     29.9     ss_hot             0.073    schematic         met
cascode_stress_null       max 3 V           2.42     2.42     tt                 0.584    extracted         met
cascode_gate_stress_null  max 3 V           1.94     1.96     ff_cold            1.04     extracted         met
thin_stress_null          max 1.6 V         1.02     1.19     ff_cold            0.406    extracted         met
cascode_stress_peak       max 3 V           2.48     2.49     ff_cold            0.509    extracted         met
thin_stress_peak          max 1.6 V         1.01     1.20     ff_cold            0.402    extracted         met
bank_stress_null          max 3 V           2.43     2.53     ff_cold            0.467    extracted         met
bank_gate_stress_null     max 3 V           2.13     2.23     ff_cold            0.766    extracted         met
bank_switch_stress        max 3 V           2.73     2.84     ff_cold            0.158    schematic         met
bank_switch_gate_stress   max 3 V           2.35     2.44     ff_cold            0.556    schematic         met
========================  ================  =======  =======  =================  =======  ================  ============================

average_efficiency is a stretch row, which is printed and gates nothing. The
run's own table marks every row of the analog and model benches "on the
schematic", because four of the five leaves have no layout yet, although
pa_core ran extracted in every whole-IP, model and agreement bench.

supply_power is the power drawn from vdd and vdrain by the analog IP at code
255. The whole-IP benches run the decoder as logic, so its power is not part
of that figure. The flow gives the decoder 0.121 mW at the fast corner with
the flow's default switching activities.

Seven rows are missed in that run, and the stretch row average_efficiency
falls short of its aim. The back-off ratio misses at every corner (26.3 to
34.0 %), because the stage is driven as hard at code 128 as at code 255 and
turns drain power into fundamental at only about 20 to 25 % there. The same
back-off efficiency holds the model's average efficiency to 22.5 to 26.4 %
over the corners. The test-pin separation misses at ss_hot alone, where the
detector chain's gain is lowest. evm misses at every corner on its worst
sample, and model_agreement at ss_cold and ss_hot (section 8). The drain
minimum misses at ff_cold alone, where vswing is held at 0.75 V so that the
function row is met there. Both gate settling rows miss at ss_cold and
ss_hot, where the gate mean still follows the swing regulator's settling at
the end of the window. A 150 ns peak run at ss_hot, outside CI, showed the
gate mean settling to 0.08 mV (deskew_outphaser design notes, Section 3.6).

The peak and function benches also print the figures below, which no row
judges (same run, extracted pa_core).

=======================================  =====  =======  ======  =======
Figure                                   tt     ss_cold  ss_hot  ff_cold
=======================================  =====  =======  ======  =======
Output power at code 128, dBm            5.04   4.78     4.42    4.86
Drain efficiency at code 128, %          12.0   15.0     13.4    11.3
Stage efficiency at code 255, %          54.9   56.7     47.1    48.0
Stage efficiency at code 128, %          20.8   25.1     21.8    19.9
Supply power at code 255, mW             43.5   37.0     34.4    43.6
Drain A fundamental at code 255, V       1.33   1.25     1.10    1.23
vswing in normal mode, V                 0.876  0.959    0.968   0.746
Source resistance fit (function), ohm    36.3   43.7     60.6    43.2
=======================================  =====  =======  ======  =======

The drawn core also has its own sign-off configuration, whose results in the
same CI run are given below. Its one row simulates pa_core alone on the
chokes and combiner of section 6.2, its gates driven through 50 ohm and a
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

6.1 Drive phases
----------------

The modulator drives rf_a and rf_b with constant-envelope square waves at
2.44 GHz whose phases follow the code. For an outphasing angle phi, drive A
leads by 90 deg - phi and drive B lags by 90 deg - phi, so the drives are in
phase at code 255 and in antiphase at code 0. On top of that angle the
modulator leads both drives by 60 deg times 1 - (code/255)^2, which is
zero at code 255 and 60 deg at code 0. This common lead cancels the drains'
AM-PM at the typical corner (section 8). The angle phi and the bank step d
of each code come from the same encoding as the decoder's table (section 7).
The table gives the drives at a few codes, including the three amplitudes of
16-QAM (85, 190 and 255).

====  ========  ==  ================  =================  =================
Code  phi, deg  d   Common lead, deg  Drive A lead, deg  Drive B lead, deg
====  ========  ==  ================  =================  =================
255   90.0      0   0.0               0.0                0.0
224   49.7      15  13.7              54.0               -26.6
190   36.4      14  26.7              80.3               -27.0
128   21.4      10  44.9              113.5              -23.7
85    13.5      7   53.3              129.8              -23.1
32    4.9       3   59.1              144.1              -26.0
0     0.0       0   60.0              150.0              -30.0
====  ========  ==  ================  =================  =================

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

6.3 Test pin
------------

The test pin reads the residual of branch mismatch in null test mode. A
reading is taken as follows.

1. Set the test word to 01 and drive the branches in antiphase.
2. Wait for the pin to settle after det_en rises (the detector_settling row).
   The benches take the pin's mean over the last 2 ns of a 40 ns run.
3. Take the same reading with both drives held low. The pin reading is RF on
   less RF off.

The reading falls as the residual grows, at every corner and for a skew of
either sign, a gain error, or both (Figure 3, CI run of commit 5a7962c,
extracted pa_core). The reading itself depends on the corner. It lies
between -192 and -142 mV at ff_cold and between 119 and 141 mV at ss_cold,
so readings are compared on the same part rather than against a fixed
threshold.

Branch gain and phase mismatch come from null readings taken while the
modulator skews drive B by +D and then by -D. For a gain error eps and a skew
delta, both small and with the angles in radians, the squared residual goes
as eps^2 + (delta + D)^2 and eps^2 + (delta - D)^2, so the difference of
the pair gives delta and its sum then gives eps. The residuals are read at
the output, each over the output at code 255, since the pin orders
residuals as the load does but has no scale of its own. A third reading
with no added skew fixes the scale of the relation. On a sample of known
mismatch the pair alone gave the gain error (3.03 % against 3.04 % from all
three readings), but the skew only with the third reading (deskew_outphaser
design notes, Section 3.6).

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
modulator's drive phases (section 6.1).

The decoder's self-checking bench runs every code in every test state and
then a fixed-seed random sequence with asynchronous resets. It checks both
words, both enables and det_en one clock after their inputs, and that no
output moves between clock edges, against steps written from the encoding
at run time, 6059 checks in all. The reset test holds rst_n low with unknown
inputs and counts the outputs that are unknown. Both run in Icarus Verilog.
The stock OpenROAD flow synthesizes, places and routes the decoder on its
own and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with 5 % derates on cells and nets. Synthesis ties word_a4
high and merges word_b0 with word_a0, which are always equal, so 11
flip-flops remain, in 1769 um^2 of standard cells. Every decoder row of
section 5 is met in the CI run of commit 5a7962c, with the worst setup slack
at the slow corner and the worst hold slack at the fast corner. The routed
decoder is not yet part of the IP's layout.


8. Model
========

The behavioural model gives the output phasor, the output power and the
drain efficiency at every code, and from them the EVM and average efficiency
of 16-QAM. Each branch is a voltage E behind a real source resistance R_S,
the source of The Outphasing RF Power Amplifier, Section III-B, with the
drain's own capacitance tuned out by its choke at words 16. Each bank adds
its measured admittance step at its word, and the two drains are coupled by
a measured transadmittance of about 2 mS, chiefly through the detector's
taps. Each source turns by its own AM-PM angle times 1 - (code/255)^2. The
chokes, pads and lumped combiner of section 6.2 are solved at 2.44 GHz, and
the drain supply power is fitted as P_0 + P_rf / eta_1, where P_rf is the
RF power out of both drains. The model takes the same drive phases and
bank steps as the IP (section 6.1), so it carries the encoding's error, the
bank's quantisation and the AM-PM correction.

The parameters come from one transient of the whole IP at each corner, and
in the model bench at each of the 8 mismatch samples too, with pa_core
extracted and the other leaves as schematics.
The transient starts from the operating point with both drives held low and
a 1 mA probe current at 2.44 GHz into both drains, first in phase and then
in antiphase, which gives the idle drains' admittance and their coupling.
Further probe segments, each at a code that sets one bank step through the
decoder, give the bank steps. A peak segment at code 255 and a null segment
at code 0 in normal mode then give each branch's E, R_S and AM-PM angle,
refined until the model's drain voltages equal the simulated ones in both,
and the supply fit. The model bench probes the bank steps of codes 85 and
190, the 16-QAM amplitudes below full scale, in a 130 ns transient and
prints the EVM and the average efficiency. EVM is taken over the 16 equally
likely symbols after the best-fit complex gain, with each symbol's amplitude
rounded to a code and the outer ring at code 255. The agreement bench
probes every step from 1 to 15 and also runs the transistors at codes 224,
192, 160, 128, 96, 64, 48 and 32 in the same 550 ns transient, and compares
the model with them at those codes and at code 255. The figures of evm,
average_efficiency and the model side of model_agreement therefore come
from the model and not from a transistor simulation.

The table gives the model's figures at each corner in the CI run of commit
5a7962c. R_S (branch A, branch B within 0.5 ohm) and the AM-PM angle are
the agreement bench's fits without mismatch. A negative angle means that the
drain lags its drive more at code 0 than at code 255. EVM without mismatch,
EVM at the worst of the 8 mismatch samples and the average efficiency are
the model bench's. The amplitude and phase errors are the agreement bench's
largest errors of the model's output over the nine codes, the phase error
taken against that at code 255.

=======  ========  ==========  ======  ===================  =====================  ===================  ================
Corner   R_S, ohm  AM-PM, deg  EVM, %  EVM worst sample, %  Average efficiency, %  Amplitude error, dB  Phase error, deg
=======  ========  ==========  ======  ===================  =====================  ===================  ================
tt       31.2      -60.8       3.74    5.68 (sample 4)      24.9                   0.28                 1.7
ss_cold  24.6      -51.5       6.06    9.11 (sample 1)      26.4                   1.41                 3.2
ss_hot   38.8      -52.4       2.85    4.68 (sample 4)      22.9                   1.28                 3.1
ff_cold  44.7      -69.8       5.84    6.69 (sample 8)      22.5                   0.49                 4.3
=======  ========  ==========  ======  ===================  =====================  ===================  ================

evm and model_agreement miss their limits in that run. The drains' AM-PM
angle spreads from 51 to 70 deg over the corners and from 46 to 70 deg over
the 32 mismatch samples of the model bench. One fixed correction of 60 deg
can't follow that spread, and the worst sample exceeds 4 % at every corner.
At the slow corners the model's output runs low in back-off, by 0.3 to
0.8 dB from code 224 to code 48 and most at code 32. The attempts on both
rows are recorded in the deskew_outphaser design notes, Section 5.3.

The model's drain efficiency reads 3.5 to 6.6 points below the transistors'
at codes 224 to 160 at every corner (Figure 5), where its supply fit, a
straight line in RF power through the peak and the null, draws more than
the transistors do. Half of the 16-QAM symbols sit at code 190, so
average_efficiency carries part of that gap. Figure 6 shows the amplitude
error at every code.


9. Figures
==========

Figures 2 to 6 are drawn by ``make plots`` from the run folder of the CI run
of commit 5a7962c. Figure 1 is drawn by ``make layout-picture`` from the GDS
that the CI run of commit c99903c built. The drawn core's source is the same
in both commits, and the CI run of commit 5a7962c passed DRC and LVS on the
GDS that it built from it (section 5).

.. figure:: pa_core_layout.png
   :width: 100%

   Figure 1. Drawn pa_core, 510 x 38 um. Layout view, from the GDS that the
   CI run of commit c99903c built.

.. figure:: null_residual.png

   Figure 2. Null residual of each of the 8 mismatch samples and of the core
   without mismatch at every corner, against the -30 dBc limit of
   null_residual. Extracted pa_core with the other leaves as schematics, CI
   run of commit 5a7962c.

.. figure:: testpin_shift.png

   Figure 3. Test-pin reading (RF on less RF off) against the null residual,
   for residuals trimmed to -30 and -40 dBc by a skew of drive B of either
   sign, a gain error from a shunt on drain B, and both. Extracted pa_core
   with the other leaves as schematics, CI run of commit 5a7962c.

.. figure:: peak_codes.png

   Figure 4. Output power and drain efficiency at codes 128 and 255 (peak
   bench) at every corner. Extracted pa_core with the other leaves as
   schematics, CI run of commit 5a7962c.

.. figure:: agreement_power.png

   Figure 5. Output power and drain efficiency against code at every corner
   (agreement bench). The solid curves are the transistors, extracted
   pa_core with the other leaves as schematics, and the dashed curves are
   the model fitted to the same transient. CI run of commit 5a7962c.

.. figure:: agreement_error.png

   Figure 6. Output power of the model less that of the transistors at every
   code and corner (agreement bench), against the 0.5 dB limit of
   model_agreement. Model against extracted pa_core with the other leaves as
   schematics, CI run of commit 5a7962c.
