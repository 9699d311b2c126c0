ldo_ls and ldo_enable level bench

* SUPPLIES
VIN vin 0 {vdd}
VCCD vccd 0 {vccd}

* SHIFTER UNDER TEST
VDRV drive 0 pulse(0 {vccd} 100n 1n 1n 400n 800n)
RDRV drive in 1k
XLS vin vccd 0 in out outb ldo_ls
COUT out 0 100f
COUTB outb 0 100f

* ENABLE WITH VCCD FALLING
* The EN input follows its own supply down, so both pull-downs of the EN shifter turn off and its latch holds.
VCCDA vccda 0 pwl(0 {vccd} 1u {vccd} 1.5u 0)
RENA vccda ena 1k
XLSA vin vccda 0 ena enia enib ldo_ls
XENA vin vccda 0 enia enha enhba ldo_enable
CENHA enha 0 1p
CENHBA enhba 0 1p

* ENABLE WITH VIN FIRST
* ENI is held high from VIN, the worst state a latch can power up in.
VINB vinb 0 pwl(0 0 0.2u 0 2.2u {vdd})
RENB vinb enib_in 1k
XENB vinb 0 0 enib_in enhb enhbb ldo_enable
CENHB enhb 0 1p
CENHBB enhbb 0 1p

.control
set num_threads=1
tran 0.1n 4u 0 1n

* DELAYS
* A missed flip leaves the preset of 1 s, so the figure reads far above any limit.
let vhalf = v(vin)[0]/2
let vchalf = v(vccd)[0]/2
let out_rise = 1
let outb_fall = 1
let out_fall = 1
let outb_rise = 1
meas tran out_rise trig v(in) val=$&vchalf rise=1 targ v(out) val=$&vhalf rise=1 td=100n
meas tran outb_fall trig v(in) val=$&vchalf rise=1 targ v(outb) val=$&vhalf fall=1 td=100n
meas tran out_fall trig v(in) val=$&vchalf fall=1 targ v(out) val=$&vhalf fall=1 td=500n
meas tran outb_rise trig v(in) val=$&vchalf fall=1 targ v(outb) val=$&vhalf rise=1 td=500n

* SETTLED LEVELS
meas tran out_high find v(out) at=480n
meas tran outb_low find v(outb) at=480n
meas tran out_low find v(out) at=880n
meas tran outb_high find v(outb) at=880n
let settled = out_high gt 1.8*vhalf and outb_high gt 1.8*vhalf and out_low lt 0.2*vhalf and outb_low lt 0.2*vhalf
let worst = max(max(out_rise, outb_fall), max(out_fall, outb_rise))
if settled
  let delay_ns = worst*1e9
else
  let delay_ns = 1e9
end
echo "delay_ns = $&delay_ns"

* ENABLE CASES
* en_on_v shows that the first case starts with the regulator on.
meas tran en_on_v find v(enha) at=0.9u
let enha_size = abs(v(enha))
let enhb_size = abs(v(enhb))
meas tran en_vccd_off_v max enha_size from=3u to=4u
meas tran en_vin_first_v max enhb_size from=0.2u to=4u
echo "en_on_v = $&en_on_v"
echo "en_vccd_off_v = $&en_vccd_off_v"
echo "en_vin_first_v = $&en_vin_first_v"
.endc
.end
