Mismatch groups test deck, one resistor
.include cells.spice
V1 a 0 2
Xload a 0 load
.control
op
let current_ua = -i(V1) * 1e6
let voltage = v(a)
echo "current_ua = $&current_ua"
echo "voltage = $&voltage"
.endc
.end
