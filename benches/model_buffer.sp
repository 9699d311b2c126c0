falloff-ldo gate buffer for the model: slew and pole of PGATE after steps of EAOUT

* ldo_buffer drives the pass device into VOUT, held by a source. EAOUT follows the pass current
* until it carries the load, through a hold of 1 kOhm and 1 F, so it is held in the transient.
* A 10 mV step of EAOUT gives the PGATE pole, and a 0.5 V step the slew of the source current.
* Both start from 2.5 mA, so that the pass device takes the large step without leaving VIN less
* the source's headroom.

.param iload=2.5m ir1=16u vout=2.0 ibias=10u imin=100u

* SUPPLIES
VIN VIN 0 {vdd}
VINB VIN_BUFFER 0 {vdd}
VENH EN_H 0 {vdd}
VENHB EN_HB 0 0
VRDY RDY 0 {vdd}

* BIAS
IBUF IB_BUF 0 {ibias}

* OUTPUT
VOUT VOUT 0 {vout}
VAMP VOUT vout_pass 0
VSENSE SENSE 0 2.2

* EAOUT SERVO
* The pass device carries the load, I_R1 and the minimum load of ldo_ea.
HPASS pass_sense 0 VAMP -1k
* The servo reads the pass current through 1 ns, because read at once it stopped the large
* step with a timestep too small when the source is weak.
RSENSE pass_sense pass_slow 1k
CSENSE pass_slow 0 1p
* Bounded, so that Newton's first steps cannot throw EAOUT far outside its range
BEA servo 0 V = v(VIN) - 2.25 + 0.6 * tanh(10 / 0.6 * (v(pass_slow) - {1000 * (iload + ir1 + imin)}))
RHOLD servo hold 1k
CHOLD hold 0 1
VSTEP EAOUT hold dc 0 pwl(0 0 100n 0 100.1n 0.01 500n 0.01 500.1n 0.51 1u 0.51)

XBUF VIN_BUFFER 0 EAOUT PGATE IB_BUF EN_H EN_HB RDY ldo_buffer
XPASS VIN 0 vout_pass PGATE EN_HB IB_BUF SENSE ldo_pass

* Bias current, for the source's share of the supply
.csparam ibias_level={ibias}

.control
set num_threads=1
op
let supply = -i(VINB)
let source = supply - ibias_level
let shift = v(PGATE) - v(EAOUT)
let pgate = v(PGATE) - v(VIN)
write model_buffer_op.raw supply source shift pgate

tran 0.05n 1u 0 0.2n
let pgate = v(PGATE) - v(VIN)
let eaout = v(EAOUT) - v(VIN)
write model_buffer_step.raw pgate eaout
.endc

.end
