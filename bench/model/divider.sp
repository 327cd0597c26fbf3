Slodrop model bench, divider ratio at every trim code
.include @HEADER@
.include @NETLIST@

.param code=4

Vaon vaon 0 {vdd}
Vcore vcore 0 1.62
Vpd pd 0 0
Ven en 0 {vdd}
Vref vref_source 0 0.6
Rref vref_source vref 10k

* trim pins from the code, through a pin's resistance
Vtrim0 trim0_source 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim2 trim2_source 0 {vdd * floor(code / 4)}
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k

Xdivider vcore vaon 0 pd en vref trim0 trim1 trim2 vdiv slodrop_divider
Cw_vdiv vdiv 0 5f

.control
* the string carries the only DC current, so the ratio is the tap's
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op
  let ratio = v(vdiv) / v(vcore)
  echo "ratio_code$code = $&ratio"
end
.endc
.end
