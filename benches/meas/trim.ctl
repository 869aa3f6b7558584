* Search the DC path so that out sits at vref
* Bisection over a range beyond the rails; out falls as inn rises.
set trim_lo = -1
set trim_hi = 3
repeat 30
  let trim_mid = ($trim_lo + $trim_hi)/2
  set trim_now = "$&trim_mid"
  alter vtrim dc = $trim_now
  op
  if v(out) > v(vref)
    set trim_lo = $trim_now
  else
    set trim_hi = $trim_now
  end
end

* Check the operating point
op
let out_op_v = v(out)
let vref_op_v = v(vref)
let out_op_err_mv = (v(out) - v(vref))*1e3
echo "out_op_v = $&out_op_v"
echo "vref_op_v = $&vref_op_v"
echo "trim_v = $trim_now"
echo "out_op_err_mv = $&out_op_err_mv"
set trim_ok = 0
if abs(out_op_err_mv) < 50
  set trim_ok = 1
end
