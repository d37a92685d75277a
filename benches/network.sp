* ----------------------------------------------------------------------------
* network.sp  supplies, chokes, combiner and loads of the IP
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bench settings
* ----------------------------------------------------------------------------

.param f0        = 2.44e9
.param period    = {1/f0}
.param omega0    = {6.283185307*f0}
.param cdrain    = 1.73p
.param qchoke    = 20
.param qchoke_a  = {qchoke}
.param qchoke_b  = {qchoke}
.param lchoke    = {1/(omega0*omega0*cdrain)}
.param lcomb     = 6.52n
.param ccomb     = 0.652p
.param qcomb     = 20
.param rshunt_b  = 1e12

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vsupply_vdd    vdd    0 {vdd}
vsupply_vdrain vdrain 0 {vdrain}

iref_source 0    iref 10u
riref_source iref 0   1meg
ciref_source iref 0   100f

* ----------------------------------------------------------------------------
* Chokes, tuned with the on-chip drain capacitance and pad at the peak
* drain swing (tuning bench, large-signal part, tt)
* ----------------------------------------------------------------------------

lchoke_a vdrain choke_a {lchoke}
rchoke_a choke_a drain_a {omega0*lchoke/qchoke_a}
lchoke_b vdrain choke_b {lchoke}
rchoke_b choke_b drain_b {omega0*lchoke/qchoke_b}

cpad_drain_a drain_a 0 100f
cpad_drain_b drain_b 0 100f

* gain-imbalance shunt on drain B, open unless a bench trims it
rshunt_b drain_b vdrain {rshunt_b}

* ----------------------------------------------------------------------------
* Combiner, a quarter-wave pi section of 100 ohm a branch
* ----------------------------------------------------------------------------

ccomb_a_end  drain_a 0 {ccomb}
lcomb_a      drain_a comb_a {lcomb}
rcomb_a      comb_a  combined {omega0*lcomb/qcomb}
ccomb_a_out  combined 0 {ccomb}

ccomb_b_end  drain_b 0 {ccomb}
lcomb_b      drain_b comb_b {lcomb}
rcomb_b      comb_b  combined {omega0*lcomb/qcomb}
ccomb_b_out  combined 0 {ccomb}

cblock combined out 1n
rload  out 0 50

* ----------------------------------------------------------------------------
* Test pin load
* ----------------------------------------------------------------------------

.include $ROOT/benches/test_pin_load.sp
