gradient pair: drain currents of the two sides of a pair under one gate voltage
.include gradient_header.spice
.include gradient_netlist.spice

vg g 0 1.3
vda da 0 1.5
vdb db 0 1.5
xpair da db g 0 pair

.control
op
let i_a = -i(vda)
let i_b = -i(vdb)
let side_error = (i_b - i_a)/i_a*100
set i_a_value = $&i_a
echo "gradient_err_pct = $&side_error"
alter vg dc = 1.301
op
let gm_over_i = (-i(vda)/$i_a_value - 1)/0.001
echo "gradient_gm_over_i = $&gm_over_i"
.endc
.end
