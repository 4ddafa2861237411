* tb_core: hb_core operating point and transfer with ideal input sinks (block bench)
* Prints the figures the budgets name: gmb/gm at the core's current, BX and BY, each core VSD, X1 and X2,
* and the wells' junction current; then the core's own product error over the input square.
.include $ROOT/build/netlist/hb_core.spice
.param ib=2u iin1=0 iin2=0 bydrop=0.25 vcpv=0.62
VDD vdd 0 {vdd}
VSS vss 0 0
* ideal sinks standing in for hb_bias and the two transconductors
IIB2 ib2 vss {ib}
IX1 x1 vss {ib+iin1}
IX2 x2 vss {ib+iin2}
IIX ix vss 4u
VBY by 0 {vdd-bydrop}
VCP vcp 0 {vdd-0.25-0.35}
* outputs held at the output node's quiescent level (VREF) and the subtractor's input level
VO1 io1 0 0.5
VO2 io2 0 0.5
xdut vdd vss ib2 x1 x2 ix by io1 io2 vcp bx hb_core
.control
set num_threads=1
op
let vdd_ = v(vdd)
let bx = v(bx)
let by = v(by)
let vsg2 = v(vdd)-v(ib2)
let vsd1 = v(vdd)-v(xdut.d1)
let vsd3 = v(vdd)-v(xdut.d3)
let vsd4 = v(vdd)-v(xdut.d4)
let vsd5 = v(vdd)-v(xdut.d5)
let vsd7 = v(vdd)-v(xdut.d7)
let x1 = v(x1)
let x2 = v(x2)
let gm4 = @n.xdut.xmp4.nsg13_lv_pmos[gm]
let gmb4 = @n.xdut.xmp4.nsg13_lv_pmos[gmb]
let gmbr = gmb4/gm4
let io1 = -i(VO1)
let io2 = -i(VO2)
echo "bx_v = $&bx"
echo "by_v = $&by"
echo "vsg2_v = $&vsg2"
echo "vsd1_v = $&vsd1"
echo "vsd3_v = $&vsd3"
echo "vsd4_v = $&vsd4"
echo "vsd5_v = $&vsd5"
echo "vsd7_v = $&vsd7"
echo "x1_v = $&x1"
echo "x2_v = $&x2"
echo "gmb_gm = $&gmbr"
print io1 io2
* product over the input square
foreach a -1u 0 1u
  foreach b -1u 0 1u
    alterparam iin1 = $a
    alterparam iin2 = $b
    reset
    op
    let iout = -i(VO1)+i(VO2)
    let ideal = $a*$b/2e-6
    let bxv = v(bx)
    let x1v = v(x1)
    print iout ideal bxv x1v
  end
end
.endc
.end
