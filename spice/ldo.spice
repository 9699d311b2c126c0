.subckt ldo VIN VCCD VSS VREF EN CODE4 CODE3 CODE2 CODE1 CODE0 TRIM3 TRIM2 TRIM1 TRIM0 VOUT

* LEVEL SHIFTERS
XLS_EN VIN VCCD VSS EN EN_LS EN_LSB ldo_ls
XLS_C4 VIN VCCD VSS CODE4 B4 BB4 ldo_ls
XLS_C3 VIN VCCD VSS CODE3 B3 BB3 ldo_ls
XLS_C2 VIN VCCD VSS CODE2 B2 BB2 ldo_ls
XLS_C1 VIN VCCD VSS CODE1 B1 BB1 ldo_ls
XLS_C0 VIN VCCD VSS CODE0 B0 BB0 ldo_ls
XLS_T3 VIN VCCD VSS TRIM3 T3 TB3 ldo_ls
XLS_T2 VIN VCCD VSS TRIM2 T2 TB2 ldo_ls
XLS_T1 VIN VCCD VSS TRIM1 T1 TB1 ldo_ls
XLS_T0 VIN VCCD VSS TRIM0 T0 TB0 ldo_ls

* ENABLE AND BIAS
XENABLE VIN VCCD VSS EN_LS EN_H EN_HB ldo_enable
XBIAS VIN VSS PBIAS PCAS EN_H EN_HB IB_EA IB_BUF FGATE ldo_bias

* REFERENCE CURRENT
XSERVO VIN VSS VREF VTAP VTOP PBIAS EN_H FGATE ldo_servo
XCORE VIN VSS PBIAS PCAS VTOP VTAP FB VOUT B4 B3 B2 B1 B0 BB4 BB3 BB2 BB1 BB0
+ T3 T2 T1 T0 TB3 TB2 TB1 TB0 ldo_core

* REGULATION LOOP
XEA VIN VSS VREF FB VOUT VOUT EAOUT IB_EA EN_H RDY ISENSE ldo_ea
XBUFFER VIN VSS EAOUT PGATE IB_BUF EN_H EN_HB RDY ldo_buffer
XPASS VIN VSS VOUT PGATE EN_HB IB_BUF ISENSE ldo_pass
XCOUT VOUT VSS ldo_cout

* WIRE LOADS
* Estimated from the floor plan: about 0.1 fF/um of metal 2 to the substrate, with the
* pass device and the capacitor array on the far side of the core from the amplifier.
CW_PGATE PGATE VSS 60f
CW_EAOUT EAOUT VSS 25f
CW_ISENSE ISENSE VSS 30f
CW_FB FB VSS 30f
CW_VOUT VOUT VSS 150f
CW_VTAP VTAP VSS 20f
CW_VTOP VTOP VSS 20f
CW_FGATE FGATE VSS 20f
CW_PBIAS PBIAS VIN 40f
CW_PCAS PCAS VIN 30f
CW_VREF VREF VSS 40f
CW_IB_EA IB_EA VIN 20f
CW_IB_BUF IB_BUF VIN 20f
CW_EN_H EN_H VSS 30f
CW_EN_HB EN_HB VSS 30f

.ends ldo
