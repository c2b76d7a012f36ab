* lsection   input impedance of the L-section into Rp and Cp at 915 MHz
* The parts come from .param lines of the test. Rdc gives the input node a
* DC path for the operating point and moves 50 ohm by 2.5e-12 ohm.
Iin 0 in dc 0 ac 1
Rdc in 0 1e15
Cseries in rect {series_f}
Lshunt rect 0 {shunt_h}
Rp rect 0 {rp_ohm}
Cp rect 0 {cp_f}
.control
ac lin 1 915e6 915e6
let zin_r = real(v(in))
let zin_x = imag(v(in))
print zin_r zin_x
.endc
