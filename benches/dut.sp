* ----------------------------------------------------------------------
* dut.sp -- biquad with its pin loads and code drivers
* ----------------------------------------------------------------------
* The deck supplies vdd, vccd and the source at vin. vcm comes from a
* mid-rail reference through 1 kOhm, and each output drives the ADC's 2 pF.

xdut vin vcm lp bp hp en code0 code1 code2 code3 code4 code5 code6 vdd vccd 0 biquad

* mid-rail reference
vmid mid 0 dc 0.9
rvcm mid vcm 1k

* ----------------------------------------------------------------------
* Code pins
* ----------------------------------------------------------------------
* Each tester pin driver is 0 or vccd through 1 kOhm, and follows vccd
* when the deck ramps or alters it. vbit0 to vbit6 hold code 50 until a
* bench's own search sets them to 0 or 1.
vbit0 bit0 0 dc 0
vbit1 bit1 0 dc 1
vbit2 bit2 0 dc 0
vbit3 bit3 0 dc 0
vbit4 bit4 0 dc 1
vbit5 bit5 0 dc 1
vbit6 bit6 0 dc 0

bdrive0 drive0 0 v = v(vccd) * v(bit0)
bdrive1 drive1 0 v = v(vccd) * v(bit1)
bdrive2 drive2 0 v = v(vccd) * v(bit2)
bdrive3 drive3 0 v = v(vccd) * v(bit3)
bdrive4 drive4 0 v = v(vccd) * v(bit4)
bdrive5 drive5 0 v = v(vccd) * v(bit5)
bdrive6 drive6 0 v = v(vccd) * v(bit6)

rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
rcode4 drive4 code4 1k
rcode5 drive5 code5 1k
rcode6 drive6 code6 1k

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
