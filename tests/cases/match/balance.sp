* balance   power of a 50 ohm source into the L-section ending in Rp and Cp
* The parts come from .param lines of the test. The source's open-circuit
* amplitude is 1 V, so 2.5 mW is available; the power into the series
* capacitor is half the real part of v(in) times the conjugate of the
* source current, and the rest of the available power is reflected.
Vs src 0 dc 0 ac 1
Rs src in 50
Cseries in rect {series_f}
Lshunt rect 0 {shunt_h}
Rp rect 0 {rp_ohm}
Cp rect 0 {cp_f}
.control
ac lin 1 915e6 915e6
let iin = (v(src) - v(in)) / 50
let taken = 0.5 * (real(v(in)) * real(iin) + imag(v(in)) * imag(iin))
let lost_pct = 100 * (1 - taken / 2.5e-3)
print lost_pct
.endc
