* ----------------------------------------------------------------------------
* bank.sp  compensation bank capacitance, loss, leakage and stress
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/comp_bank.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param b0=0 b1=0 b2=0 b3=0 b4=0
.param toggle=-1 t_on=1n t_off=3n
.param swing=2.35 f0=2.44g

Vvdd     vdd     0  {vdd}
Vvdrain  vdrain  0  {vdrain}

* word bits, one of them pulsed from t_on to t_off
Vword0  word_source0  0  pulse({b0*vdd} {(toggle == 0 ? 1 - b0 : b0)*vdd} {t_on} 50p 50p {t_off - t_on - 50p} 1)
Vword1  word_source1  0  pulse({b1*vdd} {(toggle == 1 ? 1 - b1 : b1)*vdd} {t_on} 50p 50p {t_off - t_on - 50p} 1)
Vword2  word_source2  0  pulse({b2*vdd} {(toggle == 2 ? 1 - b2 : b2)*vdd} {t_on} 50p 50p {t_off - t_on - 50p} 1)
Vword3  word_source3  0  pulse({b3*vdd} {(toggle == 3 ? 1 - b3 : b3)*vdd} {t_on} 50p 50p {t_off - t_on - 50p} 1)
Vword4  word_source4  0  pulse({b4*vdd} {(toggle == 4 ? 1 - b4 : b4)*vdd} {t_on} 50p 50p {t_off - t_on - 50p} 1)
Rword0  word_source0  word0  50
Rword1  word_source1  word1  50
Rword2  word_source2  word2  50
Rword3  word_source3  word3  50
Rword4  word_source4  word4  50

* drain swing, and the probe for the bank admittance
Vswing  swing     0      dc {vdrain} ac 1 sin({vdrain} {swing} {f0})
Rswing  swing     drain_pin  1
Vsense  drain_pin drain  0

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------

Xbank drain word4 word3 word2 word1 word0 vdd vdrain 0 comp_bank

.save v(drain) i(vsense) i(vvdrain)
+ v(xbank.plate0) v(xbank.plate1) v(xbank.plate2) v(xbank.plate3) v(xbank.plate4)
+ v(xbank.gate0)  v(xbank.gate1)  v(xbank.gate2)  v(xbank.gate3)  v(xbank.gate4)
+ v(xbank.drive0) v(xbank.drive1) v(xbank.drive2) v(xbank.drive3) v(xbank.drive4)
+ v(xbank.word_n0) v(xbank.word_n1) v(xbank.word_n2) v(xbank.word_n3) v(xbank.word_n4)
+ v(word0) v(word1) v(word2) v(word3) v(word4) v(vdd) v(vdrain)

.control
set num_threads=1
let omega = 2*pi*2.44e9
let period = 1/2.44e9

* ----------------------------------------------------------------------------
* Effective capacitance against word
* ----------------------------------------------------------------------------

let cap_ff = vector(32)
let q_mid = 0
foreach word 1 15 16 17 31
  let bits = $word
  let bit0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let bit3 = bits - 2*floor(bits/2)
  let bit4 = floor(bits/2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  reset
  ac lin 1 2.44g 2.44g
  let admittance = i(vsense)/v(drain)
  let cap_ff[$word] = imag(admittance)/omega*1e15
  if $word = 16
    let q_mid = imag(admittance)/real(admittance)
  end
  destroy all
end

let c_lsb_ff = (cap_ff[31] - cap_ff[1])/30
let step_msb = cap_ff[16] - cap_ff[15]
let step_mid = cap_ff[17] - cap_ff[16]
let error_msb = abs(step_msb - c_lsb_ff)
let error_mid = abs(step_mid - c_lsb_ff)
let c_step_err_ff = 0.5*(error_msb + error_mid + abs(error_msb - error_mid))
let c_min_ff = cap_ff[1]
let c_mid_ff = cap_ff[16]
let c_max_ff = cap_ff[31]

* ----------------------------------------------------------------------------
* Each bit on and off
* ----------------------------------------------------------------------------

* The plate's transfer from the drain splits the capacitor from the switch,
* so each bit is measured alone although every bit hangs on the drain.
let store = vector(4)
let ratio_min = 1e3
let ratio_max = 0
let q_on_min = 1e3
let ron_coff_max_ps = 0
let c_on_ff = 0
let c_off_ff = 0
let ratio = 0
let q_on = 0
let ron_coff_ps = 0
foreach k 0 1 2 3 4
  alterparam b0 = 0
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 0
  alterparam b4 = 0
  reset
  ac lin 1 2.44g 2.44g
  let store[0] = real(i(vsense)/v(drain))
  let store[1] = imag(i(vsense)/v(drain))
  let store[2] = real(v(xbank.plate$k)/v(drain))
  let store[3] = imag(v(xbank.plate$k)/v(drain))
  alterparam b$k = 1
  reset
  ac lin 1 2.44g 2.44g
  let plate_off = store[2] + j(store[3])
  let plate_on = v(xbank.plate$k)/v(drain)
  let capacitor = (i(vsense)/v(drain) - store[0] - j(store[1]))/(plate_off - plate_on)
  let bit_on = capacitor*(1 - plate_on)
  let bit_off = capacitor*(1 - plate_off)
  let switch_on = bit_on/plate_on
  let switch_off = bit_off/plate_off
  let bit_ratio = imag(bit_on)/imag(bit_off)
  let bit_q = imag(bit_on)/real(bit_on)
  let bit_ron_coff = real(1/switch_on)*imag(switch_off)/omega*1e12
  let ratio_min = 0.5*(ratio_min + bit_ratio - abs(ratio_min - bit_ratio))
  let ratio_max = 0.5*(ratio_max + bit_ratio + abs(ratio_max - bit_ratio))
  let q_on_min = 0.5*(q_on_min + bit_q - abs(q_on_min - bit_q))
  let ron_coff_max_ps = 0.5*(ron_coff_max_ps + bit_ron_coff + abs(ron_coff_max_ps - bit_ron_coff))
  let bit_step = imag(bit_on - bit_off)/omega*1e15
  echo "step_ff_bit$k = $&bit_step"
  echo "ratio_bit$k = $&bit_ratio"
  echo "q_on_bit$k = $&bit_q"
  echo "ron_coff_ps_bit$k = $&bit_ron_coff"
  if $k = 4
    let c_on_ff = imag(bit_on)/omega*1e15
    let c_off_ff = imag(bit_off)/omega*1e15
    let ratio = bit_ratio
    let q_on = bit_q
    let ron_coff_ps = bit_ron_coff
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Leakage from vdrain
* ----------------------------------------------------------------------------

* Only the drive inverters' hv PMOS touch vdrain. With every bit off, each
* PMOS sees only vdrain - vdd of gate drive and must stay off. With every bit
* on, it carries the leakage of its own NMOS and of the switch gate.
let pmos_leak_off_pa = 0
let pmos_leak_on_pa = 0
alterparam swing = 0
foreach word 0 31
  let bit = $word/31
  alterparam b0 = $&bit
  alterparam b1 = $&bit
  alterparam b2 = $&bit
  alterparam b3 = $&bit
  alterparam b4 = $&bit
  reset
  op
  let leak_pa = -1e12*i(vvdrain)
  if $word = 0
    let pmos_leak_off_pa = leak_pa
  else
    let pmos_leak_on_pa = leak_pa
  end
  destroy all
end

* ----------------------------------------------------------------------------
* Words 16 at the peak drain swing
* ----------------------------------------------------------------------------

* The same 1.27 V fundamental as the tuning bench, so this is the bank's
* share of the drain capacitance that the chokes resonate.
alterparam swing = 1.27
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
let c_mid_peak_ff = 0
let q_mid_peak = 0
reset
tran 2p 6n 0 2p
linearize v(drain) i(vsense)
let window = time ge (6e-9 - 8*period)
let count = mean(window)
let cosine = cos(omega*time)
let sine = sin(omega*time)
let voltage = 2*mean(window*v(drain)*cosine)/count - j(2*mean(window*v(drain)*sine)/count)
let current = 2*mean(window*i(vsense)*cosine)/count - j(2*mean(window*i(vsense)*sine)/count)
let admittance = current/voltage
let c_mid_peak_ff = imag(admittance)/omega*1e15
let q_mid_peak = imag(admittance)/real(admittance)
destroy all

* ----------------------------------------------------------------------------
* Switching time of the MSB, quiet drain
* ----------------------------------------------------------------------------

* Gate within 10 % of its final level after each word edge. The drain is held
* quiet because its ripple on the gate would end a threshold search early.
alterparam swing = 0
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam toggle = 4
alterparam t_off = 15e-9
let switch_on_ns = 0
let switch_off_ns = 0
reset
tran 2p 30n 0 5p
let high = 0.9*v(vdrain)[0]
let low = 0.1*v(vdrain)[0]
meas tran gate_high when v(xbank.gate4)=$&high rise=1 > /dev/null
meas tran gate_low when v(xbank.gate4)=$&low td=15n fall=1 > /dev/null
let switch_on_ns = (gate_high - 1.025e-9)*1e9
let switch_off_ns = (gate_low - 15.025e-9)*1e9
destroy all

* ----------------------------------------------------------------------------
* Stress under the null-mode swing
* ----------------------------------------------------------------------------

* The MSB is switched on at t_on and off at t_off from word 0. The plate peak
* after turn-off depends on the RF phase at which the switch opens, so t_off
* is stepped over one period. The gate settles within about 7 ns at the slow
* corners, which sets the 10 ns windows.
alterparam swing = 2.35
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 0
alterparam toggle = 4
let vds_max_v = 0
let vgd_max_v = 0
let vdb_max_v = 0
let lv_max_v = 0
let off_gate_max_v = 0
foreach phase 0 1 2 3
  let t_off = 10e-9 + $phase*period/4
  let t_stop = t_off + 10e-9
  alterparam t_off = $&t_off
  reset
  tran 2p $&t_stop 0 5p

  foreach k 0 1 2 3 4
    let plate = v(xbank.plate$k)
    let gate = v(xbank.gate$k)
    let drive = v(xbank.drive$k)
    let input = v(xbank.word_n$k)
    let word = v(word$k)
    let rail = v(vdrain)
    let supply = v(vdd)

    * switch and drive inverter, drain to source
    let vds = abs(plate)
    let other = abs(rail - drive)
    let vds = 0.5*(vds + other + abs(vds - other))
    let other = abs(drive)
    let vds = 0.5*(vds + other + abs(vds - other))

    * switch and drive inverter, gate to drain
    let vgd = abs(gate - plate)
    let other = abs(input - drive)
    let vgd = 0.5*(vgd + other + abs(vgd - other))

    * thin input inverter, every terminal pair
    let lv = abs(input)
    let other = abs(supply - input)
    let lv = 0.5*(lv + other + abs(lv - other))
    let other = abs(word - input)
    let lv = 0.5*(lv + other + abs(lv - other))
    let other = abs(supply - word)
    let lv = 0.5*(lv + other + abs(lv - other))
    let other = abs(word)
    let lv = 0.5*(lv + other + abs(lv - other))

    let peak = vecmax(vds)
    let vds_max_v = 0.5*(vds_max_v + peak + abs(vds_max_v - peak))
    let peak = vecmax(vgd)
    let vgd_max_v = 0.5*(vgd_max_v + peak + abs(vgd_max_v - peak))
    let peak = vecmax(plate)
    let vdb_max_v = 0.5*(vdb_max_v + peak + abs(vdb_max_v - peak))
    let peak = vecmax(lv)
    let lv_max_v = 0.5*(lv_max_v + peak + abs(lv_max_v - peak))

    * bits 0 to 3 stay off, and their gates float with the plate
    if $k < 4
      let peak = vecmax(gate)
      let off_gate_max_v = 0.5*(off_gate_max_v + peak + abs(off_gate_max_v - peak))
    end
  end
  destroy all
end

echo "c_lsb_ff = $&c_lsb_ff"
echo "c_step_err_ff = $&c_step_err_ff"
echo "c_min_ff = $&c_min_ff"
echo "c_mid_ff = $&c_mid_ff"
echo "c_max_ff = $&c_max_ff"
echo "c_mid_peak_ff = $&c_mid_peak_ff"
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"
echo "ratio = $&ratio"
echo "q_on = $&q_on"
echo "ron_coff_ps = $&ron_coff_ps"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "q_on_min = $&q_on_min"
echo "ron_coff_max_ps = $&ron_coff_max_ps"
echo "q_mid = $&q_mid"
echo "q_mid_peak = $&q_mid_peak"
echo "pmos_leak_off_pa = $&pmos_leak_off_pa"
echo "pmos_leak_on_pa = $&pmos_leak_on_pa"
echo "vds_max_v = $&vds_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vdb_max_v = $&vdb_max_v"
echo "lv_max_v = $&lv_max_v"
echo "off_gate_max_v = $&off_gate_max_v"
echo "switch_on_ns = $&switch_on_ns"
echo "switch_off_ns = $&switch_off_ns"
.endc
.end
