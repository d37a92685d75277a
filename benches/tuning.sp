* ----------------------------------------------------------------------------
* tuning.sp  drain admittance with in-phase drives, words 16
* ----------------------------------------------------------------------------

.include $ROOT/cells/outphaser.spice
.include $ROOT/cells/wire_loads.spice
.include $ROOT/benches/network.sp

* The words are held at mid-scale and the unit word at 15 (all 16 units, as at
* code 255, the state the chokes are tuned for) by bench sources, because this
* deck has no decoder: its runs would restart one co-simulation.
vword_high word_high 0 {vdd}
vword_low  word_low  0 0
venable    enable    0 0

rdrive_a rf_a 0 50
rdrive_b rf_b 0 50

* both drains driven in phase at the peak drain swing at tt
.param swing = 1.27
vprobe_a drain_a 0 dc {vdrain} ac 1 sin({vdrain} {swing} {f0})
vprobe_b drain_b 0 dc {vdrain} ac 1 sin({vdrain} {swing} {f0})

xip rf_a rf_b drain_a drain_b
+ word_high word_low word_low word_low word_low
+ word_high word_low word_low word_low word_low
+ word_high word_high word_high word_high
+ enable enable word_low iref test_pin vdd vdrain 0 outphaser

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let omega = 2*3.141592654*2.44e9

* ----------------------------------------------------------------------------
* Small signal at the operating point
* ----------------------------------------------------------------------------

ac lin 1 2.44e9 2.44e9
let ya = -i(vprobe_a)
let tuning_small_signal = abs(imag(ya)/real(ya))
let g_drain_small_signal_ms = 1e3*real(ya)
print tuning_small_signal g_drain_small_signal_ms

* ----------------------------------------------------------------------------
* Peak drain swing, whole network
* ----------------------------------------------------------------------------

tran 2p 10n
wrdata tuning_network.dat v(drain_a) i(vprobe_a) v(drain_b) i(vprobe_b)

* ----------------------------------------------------------------------------
* Peak drain swing, chip and pad alone
* ----------------------------------------------------------------------------

alter lchoke_a = 1
alter lchoke_b = 1
alter lcomb_a = 1
alter lcomb_b = 1
alter ccomb_a_end = 1e-18
alter ccomb_b_end = 1e-18
ac lin 1 2.44e9 2.44e9
let c_chip_small_signal_pf = 1e12*imag(-i(vprobe_a))/omega
print c_chip_small_signal_pf
tran 2p 10n
wrdata tuning_chip.dat v(drain_a) i(vprobe_a) v(drain_b) i(vprobe_b)
.endc

.end
