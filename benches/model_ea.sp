falloff-ldo error amplifier for the model: transconductance, output impedance and the Cc path

* ldo_ea drives its own loads, the buffer and the pass device, with VOUT held by a source. Two
* servos set the operating point: EAOUT follows the pass current through a choke until the pass
* device carries the load, I_R1 and the minimum load, and FB follows the amplifier's output
* current through a hold of 1 kOhm and 1 F until it is zero. Both are open above a few Hz.
* The AC runs change source magnitudes alone, because an operating point searched again after
* any other alteration failed now and then at tt and ss_hot. EAOUT is therefore never shorted:
* the transconductance and the Cc path come from the voltage at EAOUT over its impedance.

.param iload=0.5m ir1=16u vout=2.0 ibias=10u

* SUPPLIES
VIN VIN 0 {vdd}
VREF VREF 0 1.2
VENH EN_H 0 {vdd}
VENHB EN_HB 0 0

* BIAS
* The sinks of ldo_bias, at the I_R0 of the core
IEA IB_EA 0 {ibias}
IBUF IB_BUF 0 {ibias}

* OUTPUT
VOUT VOUT 0 {vout} ac 0
VAMA VOUT vout_ea 0
VAMP VOUT vout_pass 0
VVFB VFB 0 {vout}
VAMS SENSE TAIL 0

* STARTING POINT
.nodeset v(FB)=1.2 v(EAOUT)={vdd-2.3} v(PGATE)={vdd-1.2} v(TAIL)=2.5

* EAOUT SERVO
HPASS pass_sense 0 VAMP -1k
HMIN minimum_sense 0 VAMA 1k
* Bounded, so that Newton's first steps cannot throw EAOUT far outside its range
BEA ea_servo 0 V = v(VIN) - 2.25 + 0.6 * tanh(10 / 0.6 * (v(pass_sense) - v(minimum_sense) - {1000 * (iload + ir1)}))
VEADC ea_servo ea_choke 0
LEA ea_choke EAOUT 1e8

* FB SERVO
HOUT out_sense 0 VEADC 1meg
BFB fb_servo 0 V = v(VREF) + 0.1 * tanh(v(out_sense) / 0.1)
RHOLD fb_servo hold 1k
CHOLD hold 0 1
VFBAC FB hold dc 0 ac 0

* AC INJECTION
* With VOUT held by a source, the pass device's copy follows EAOUT through PGATE and feeds the
* tail, so the output impedance read here holds that path too; at ss_cold and ff_cold, 0.5 mA,
* code 00000 it made the impedance negative at low frequency. The tail run and the impedance run
* both record the copy's current, so that the model bench can take the path out again.
IZT 0 TAIL 0 ac 0
IZ 0 EAOUT 0 ac 0

XEA VIN 0 VREF FB VFB vout_ea EAOUT IB_EA EN_H RDY TAIL ldo_ea
XBUF VIN 0 EAOUT PGATE IB_BUF EN_H EN_HB RDY ldo_buffer
XPASS VIN 0 vout_pass PGATE EN_HB IB_BUF SENSE ldo_pass

.control
set num_threads=1
foreach load 0p5ma 2p5ma
  if $load eq 2p5ma
    alterparam iload=2.5m
    reset
  end

  op
  let offset = v(FB) - v(VREF)
  let eaout = v(EAOUT) - v(VIN)
  let pass = -i(VAMP)
  let minimum = i(VAMA)
  let copy = i(VAMS)
  let tail = v(TAIL) - v(VREF)
  let residue = i(VEADC)
  write model_ea_op_{$load}.raw offset eaout pass minimum copy tail residue

  * FB to EAOUT
  alter VFBAC acmag=1
  ac dec 20 1k 1g
  let gain = v(EAOUT)
  let ff = -i(VVFB)
  let fb = -i(VFBAC)
  let follow = v(TAIL)
  write model_ea_gm_{$load}.raw gain ff fb follow

  * VOUT to EAOUT through Cc
  alter VFBAC acmag=0
  alter VOUT acmag=1
  ac dec 20 1k 1g
  let cc = v(EAOUT)
  write model_ea_cc_{$load}.raw cc

  * Tail node to FB, through the input device
  alter VOUT acmag=0
  alter IZT acmag=1
  ac dec 20 1k 1g
  let coupled = i(VFBAC)
  let tail = v(TAIL)
  let tail_eaout = v(EAOUT)
  let tail_copy = i(VAMS)
  write model_ea_tail_ac_{$load}.raw coupled tail tail_eaout tail_copy

  * Output impedance
  alter IZT acmag=0
  alter IZ acmag=1
  ac dec 20 1k 1g
  let zout = v(EAOUT)
  let zout_copy = i(VAMS)
  let zout_pass = -i(VAMP)
  write model_ea_zout_{$load}.raw zout zout_copy zout_pass
  alter IZ acmag=0
end
.endc

.end
