cap_pair_ac -- both trim banks at codes 0, 1, 64 and 127
* ----------------------------------------------------------------------
* cap_pair_ac.sp -- capacitance of both trim banks at four codes
* ----------------------------------------------------------------------
.include $ROOT/ip/cap_pair.sp

* ----------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------
VDD  vdd  0 {vdd}
VCCD vccd 0 {vccd}
VSS  vss  0 0
RHI  vccd hi 100
RLO  lo   vss 100

* ----------------------------------------------------------------------
* code buffers
* ----------------------------------------------------------------------
.subckt code_buffers i0 i1 i2 i3 i4 i5 i6 b0 b1 b2 b3 b4 b5 b6 vccd vss
XB0 i0 vss vss vccd vccd b0 sky130_fd_sc_hd__buf_2
XB1 i1 vss vss vccd vccd b1 sky130_fd_sc_hd__buf_2
XB2 i2 vss vss vccd vccd b2 sky130_fd_sc_hd__buf_2
XB3 i3 vss vss vccd vccd b3 sky130_fd_sc_hd__buf_2
XB4 i4 vss vss vccd vccd b4 sky130_fd_sc_hd__buf_2
XB5 i5 vss vss vccd vccd b5 sky130_fd_sc_hd__buf_2
XB6 i6 vss vss vccd vccd b6 sky130_fd_sc_hd__buf_2
.ends code_buffers

XD0   lo lo lo lo lo lo lo c0_0   c0_1   c0_2   c0_3   c0_4   c0_5   c0_6   vccd vss code_buffers
XD1   hi lo lo lo lo lo lo c1_0   c1_1   c1_2   c1_3   c1_4   c1_5   c1_6   vccd vss code_buffers
XD64  lo lo lo lo lo lo hi c64_0  c64_1  c64_2  c64_3  c64_4  c64_5  c64_6  vccd vss code_buffers
XD127 hi hi hi hi hi hi hi c127_0 c127_1 c127_2 c127_3 c127_4 c127_5 c127_6 vccd vss code_buffers

* ----------------------------------------------------------------------
* banks driven through 1 kOhm
* ----------------------------------------------------------------------
* Each top plate has its own resistor, so C1 (top1) and C2 (top2) are
* read apart while the other bank of the pair stays in place.
VIN  drive 0 dc 0.9 ac 1
RA0   drive a0   1k
RB0   drive b0   1k
RA1   drive a1   1k
RB1   drive b1   1k
RA64  drive a64  1k
RB64  drive b64  1k
RA127 drive a127 1k
RB127 drive b127 1k

XK0   a0   b0   c0_0   c0_1   c0_2   c0_3   c0_4   c0_5   c0_6   vss cap_pair
XK1   a1   b1   c1_0   c1_1   c1_2   c1_3   c1_4   c1_5   c1_6   vss cap_pair
XK64  a64  b64  c64_0  c64_1  c64_2  c64_3  c64_4  c64_5  c64_6  vss cap_pair
XK127 a127 b127 c127_0 c127_1 c127_2 c127_3 c127_4 c127_5 c127_6 vss cap_pair

.save v(drive) v(a0) v(a1) v(a64) v(a127) v(b0) v(b1) v(b64) v(b127)

.control
set num_threads=1
ac lin 1 1.6meg 1.6meg

* C = Im(Y) / w with Y = i(R) / v(top)
let omega = 2*pi*1.6e6
let ya0   = (v(drive) - v(a0)) / 1e3 / v(a0)
let ya1   = (v(drive) - v(a1)) / 1e3 / v(a1)
let ya64  = (v(drive) - v(a64)) / 1e3 / v(a64)
let ya127 = (v(drive) - v(a127)) / 1e3 / v(a127)
let yb0   = (v(drive) - v(b0)) / 1e3 / v(b0)
let yb1   = (v(drive) - v(b1)) / 1e3 / v(b1)
let yb64  = (v(drive) - v(b64)) / 1e3 / v(b64)
let yb127 = (v(drive) - v(b127)) / 1e3 / v(b127)

* C1 on top1
let c1_code0_pf   = imag(ya0) / omega * 1e12
let c1_code1_pf   = imag(ya1) / omega * 1e12
let c1_code64_pf  = imag(ya64) / omega * 1e12
let c1_code127_pf = imag(ya127) / omega * 1e12
let c1_step_code1_ff = (c1_code1_pf - c1_code0_pf) * 1e3

* C2 on top2
let c2_code0_pf   = imag(yb0) / omega * 1e12
let c2_code1_pf   = imag(yb1) / omega * 1e12
let c2_code64_pf  = imag(yb64) / omega * 1e12
let c2_code127_pf = imag(yb127) / omega * 1e12
let c2_step_code1_ff = (c2_code1_pf - c2_code0_pf) * 1e3

* C1 against C2
let bank_gap_code0_ff   = (c1_code0_pf - c2_code0_pf) * 1e3
let bank_gap_code127_ff = (c1_code127_pf - c2_code127_pf) * 1e3

* series time constant of the switched banks, Re(Z) C
let c1_tau_code127_ps = real(1 / ya127) * c1_code127_pf
let c2_tau_code127_ps = real(1 / yb127) * c2_code127_pf
let c1_tau_code64_ps  = real(1 / ya64) * c1_code64_pf
let c2_tau_code64_ps  = real(1 / yb64) * c2_code64_pf

print c1_code0_pf c1_code1_pf c1_code64_pf c1_code127_pf c1_step_code1_ff
print c2_code0_pf c2_code1_pf c2_code64_pf c2_code127_pf c2_step_code1_ff
print bank_gap_code0_ff bank_gap_code127_ff
print c1_tau_code64_ps c1_tau_code127_ps c2_tau_code64_ps c2_tau_code127_ps
if c1_code0_pf < c1_code127_pf & c2_code0_pf < c2_code127_pf
  echo "code_order = PASS"
else
  echo "code_order = FAIL"
end
.endc
.end
