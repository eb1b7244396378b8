* ----------------------------------------------------------------------
* dut.sp -- biquad with its pin loads and code drivers
* ----------------------------------------------------------------------
* The deck supplies vdd, vccd and the source at vin. vcm comes from a
* mid-rail reference through 1 kOhm, and each output drives the ADC's 2 pF.

xdut vin vcm lp bp hp en code0 code1 code2 code3 code4 code5 code6 vdd vccd 0 biquad

* mid-rail reference
vmid mid 0 dc 0.9
rvcm mid vcm 1k

.include $ROOT/benches/code_pins.sp

* ----------------------------------------------------------------------
* Enable pin
* ----------------------------------------------------------------------
* A kit buffer on vccd drives en, so that with vccd at 0 V the pin is left
* to the macro's keeper. venable holds en high until a bench lowers it.
venable enable 0 pwl(0 1 1 1)
benable enable_in 0 v = v(vccd) * v(enable)
xenable enable_in 0 0 vccd vccd en sky130_fd_sc_hd__buf_1

* ADC inputs
clp lp 0 2p
cbp bp 0 2p
chp hp 0 2p

* replica of R_B in bias.sp carrying 1 uA, to read the bias current
ireplica 0 replica 1u
xreplica replica 0 0 sky130_fd_pr__res_high_po_0p35 l=24
