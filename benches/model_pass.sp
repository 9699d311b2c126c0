falloff-ldo pass device for the model: gm and gds at 0.5 and 2.5 mA

* ldo_pass driven by ldo_buffer into ldo_cout, with VOUT held by a source. EAOUT follows the pass
* current until it carries the load, through a hold of 1 kOhm and 1 F, so each AC run drives one
* input.

.param iload=0.5m ir1=16u vout=2.0 ibias=10u imin=100u

* SUPPLIES
VIN VIN 0 {vdd}
VENH EN_H 0 {vdd}
VENHB EN_HB 0 0
VRDY RDY 0 {vdd}

* BIAS
IBUF IB_BUF 0 {ibias}

* OUTPUT
VOUT VOUT 0 {vout} ac 0
VAMP VOUT vout_pass 0
VSENSE SENSE 0 2.2

* EAOUT SERVO
* The pass device carries the load, I_R1 and the minimum load of ldo_ea.
HPASS pass_sense 0 VAMP -1k
* Bounded, so that Newton's first steps cannot throw EAOUT far outside its range
BEA servo 0 V = v(VIN) - 2.25 + 0.6 * tanh(10 / 0.6 * (v(pass_sense) - {1000 * (iload + ir1 + imin)}))
RHOLD servo hold 1k
CHOLD hold 0 1
VEAC EAOUT hold dc 0 ac 0

XBUF VIN 0 EAOUT PGATE IB_BUF EN_H EN_HB RDY ldo_buffer
XPASS VIN 0 vout_pass PGATE EN_HB IB_BUF SENSE ldo_pass
XCOUT VOUT 0 ldo_cout

.control
set num_threads=1
foreach load 0p5ma 2p5ma
  if $load eq 2p5ma
    alterparam iload=2.5m
    reset
  end

  op
  let pass = -i(VAMP)
  let vsg = v(VIN) - v(PGATE)
  let vsd = v(VIN) - v(VOUT)
  write model_pass_op_{$load}.raw pass vsg vsd

  * PGATE to the pass current
  alter VEAC acmag=1
  ac dec 10 1k 10meg
  let gate = v(PGATE)
  let drain = -i(VAMP)
  write model_pass_gm_{$load}.raw gate drain

  * VOUT to its current, pass device and capacitor array
  alter VEAC acmag=0
  alter VOUT acmag=1
  ac dec 10 1k 10meg
  let output = -i(VOUT)
  let drain = -i(VAMP)
  write model_pass_out_{$load}.raw output drain
  alter VOUT acmag=0
end
.endc

.end
