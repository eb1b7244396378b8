* ----------------------------------------------------------------------
* code_pins.sp -- tester drivers of the seven code pins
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
