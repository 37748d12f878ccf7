* natsym input capacitance of inp and inn at 1 kHz in direct mode, from the AC input current
.include benches/dut.inc
.include benches/static_logic.inc
.option method=gear reltol=1e-4
.save v(inp) v(inn) i(vsigp) i(vsign)

.control
let omega = 2*pi*1k

* differential: the current into inp over the voltage across the pins
alterparam acd=1
reset
ac lin 1 1k 1k
let current = -i(vsigp)
let admittance = current/(v(inp)-v(inn))
let cin_diff = 1e12*imag(admittance)/omega
let rin_diff = 1e-6/(real(admittance) + 1e-30)
echo "cin_diff_pf = $&cin_diff"
echo "rin_diff_mohm = $&rin_diff"
set cin_diff = "$&cin_diff"
destroy all

* common mode: the current into both pins over their mean voltage
alterparam acd=0
alterparam acc=1
reset
ac lin 1 1k 1k
let current = -i(vsigp) - i(vsign)
let admittance = current/((v(inp)+v(inn))/2)
let cin_cm = 1e12*imag(admittance)/omega
let cin_cm_pin = cin_cm/2
echo "cin_cm_pf = $&cin_cm"
echo "cin_cm_per_pin_pf = $&cin_cm_pin"
.endc
.end
