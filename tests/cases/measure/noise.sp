* Noise measurement on a stand-in diode with known shot and flicker noise
* A current source holds the diode at current; its shot noise 2qI and flicker noise kf I / f reach VREF
* through the diode's own resistance n kT / (q I). The input source vdda sees none of it.
.param current = 1u
.param flicker_corner = 100
Vdda vdda 0 dc 1.5
Rdda vdda 0 1k
Ibias 0 vref dc {current}
Dref vref 0 dstand
.model dstand d(is=1e-14 n=1 rs=0 cjo=0 kf={2 * 1.602176634e-19 * flicker_corner} af=1)
.control
set num_threads=1
save vref
tran 1u 1m
meas tran vref_tail avg v(vref) from=0.9m to=1m
set vref_settled = "$&vref_tail"
.endc
.include benches/measure/noise.ctl
.end
