caudal_notch operating point after power-up
.include cells/caudal_notch.spice
.include benches/board.spice

* klu solves the extracted core several times faster than the default sparse solver
.option klu

vsupply supply 0 pwl(0 0 20n {vdd})
ven en 0 {vdd}
xboard rfin_p rfin_n rfout_p rfout_n en supply board
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

* one-finger replicas of m1 to m4 at the core's own terminal voltages
* the extraction renumbers the core's devices, so their margins are read here
.subckt finger d g s b l=0.13u
xm d g s b sg13_lv_nmos w=5u l={l} ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
.ends finger
.subckt copy d g s b dut_d dut_g dut_s dut_b
ed d 0 dut_d 0 1
eg g 0 dut_g 0 1
es s 0 dut_s 0 1
eb b 0 dut_b 0 1
.ends copy
xc1p d1p g1p s1p b1p xboard.xdut.x_p xboard.xdut.g_p xboard.xdut.s_p xboard.vss copy
xc1n d1n g1n s1n b1n xboard.xdut.x_n xboard.xdut.g_n xboard.xdut.s_n xboard.vss copy
xc2p d2p g2p s2p b2p xboard.xdut.d_p xboard.xdut.vcas xboard.xdut.x_p xboard.vss copy
xc2n d2n g2n s2n b2n xboard.xdut.d_n xboard.xdut.vcas xboard.xdut.x_n xboard.vss copy
xc3p d3p g3p s3p b3p xboard.vdd xboard.xdut.d_p xboard.xdut.xcore.o_p xboard.vss copy
xc3n d3n g3n s3n b3n xboard.vdd xboard.xdut.d_n xboard.xdut.xcore.o_n xboard.vss copy
xc4p d4p g4p s4p b4p xboard.xdut.xcore.o_p xboard.xdut.vsink xboard.vss xboard.vss copy
xc4n d4n g4n s4n b4n xboard.xdut.xcore.o_n xboard.xdut.vsink xboard.vss xboard.vss copy
xm1p d1p g1p s1p b1p finger
xm1n d1n g1n s1n b1n finger
xm2p d2p g2p s2p b2p finger
xm2n d2n g2n s2n b2n finger
xm3p d3p g3p s3p b3p finger
xm3n d3n g3n s3n b3n finger
xm4p d4p g4p s4p b4p finger l=0.26u
xm4n d4n g4n s4n b4n finger l=0.26u

.control
set groups = ( m1 m2 m3 m4 )
set bias = ( xmn xm2n xm1r xm2r xm1s xmc xm4r )
set biasp = ( xmp0 xmp4 xmpc )
foreach g $groups
  save @n.x{$g}p.xm.nsg13_lv_nmos[vds] @n.x{$g}p.xm.nsg13_lv_nmos[vdss]
  save @n.x{$g}n.xm.nsg13_lv_nmos[vds] @n.x{$g}n.xm.nsg13_lv_nmos[vdss]
end
foreach d $bias
  save @n.xboard.xdut.xbias.{$d}.nsg13_lv_nmos[vds] @n.xboard.xdut.xbias.{$d}.nsg13_lv_nmos[vdss]
end
foreach d $biasp
  save @n.xboard.xdut.xbias.{$d}.nsg13_lv_pmos[vds] @n.xboard.xdut.xbias.{$d}.nsg13_lv_pmos[vdss] @n.xboard.xdut.xbias.{$d}.nsg13_lv_pmos[ids]
end
save @n.xboard.xdut.xbias.xmpk.nsg13_lv_pmos[ids]
save l.xboard.xdut.xlsp.lmain#branch l.xboard.xdut.xlsn.lmain#branch
save i(vsupply) supply xboard.xdut.vg1 xboard.xdut.vcas xboard.xdut.x_p xboard.xdut.xcore.o_p

tran 1n 1u
let last = length(time) - 1

* saturation margin of each group, least of both sides
let headroom = 10
foreach g $groups
  let margin = @n.x{$g}p.xm.nsg13_lv_nmos[vds][last] - @n.x{$g}p.xm.nsg13_lv_nmos[vdss][last]
  let other = @n.x{$g}n.xm.nsg13_lv_nmos[vds][last] - @n.x{$g}n.xm.nsg13_lv_nmos[vdss][last]
  if other < margin
    let margin = other
  end
  let margin_mv = 1000 * margin
  echo "margin_{$g}_mv = $&margin_mv"
  if margin < headroom
    let headroom = margin
  end
end
let bias_margin = 10
foreach d $bias
  let margin = @n.xboard.xdut.xbias.{$d}.nsg13_lv_nmos[vds][last] - @n.xboard.xdut.xbias.{$d}.nsg13_lv_nmos[vdss][last]
  if margin < bias_margin
    let bias_margin = margin
  end
end
* the model reports pmos vds and vdsat as positive magnitudes
foreach d $biasp
  let margin = @n.xboard.xdut.xbias.{$d}.nsg13_lv_pmos[vds][last] - @n.xboard.xdut.xbias.{$d}.nsg13_lv_pmos[vdss][last]
  if margin < bias_margin
    let bias_margin = margin
  end
end
let margin_bias_mv = 1000 * bias_margin
echo "margin_bias_mv = $&margin_bias_mv"
if bias_margin < headroom
  let headroom = bias_margin
end
let headroom_mv = 1000 * headroom
echo "headroom_mv = $&headroom_mv"

* branch currents from the source inductors and the supply
let id_m1p = l.xboard.xdut.xlsp.lmain#branch[last]
let id_m1n = l.xboard.xdut.xlsn.lmain#branch[last]
let id_m1_ma = 1000 * id_m1p
* power-up: the last time the current of m1 enters a band of 2 % about its final value, from the start of the supply ramp
let id_m1_t = l.xboard.xdut.xlsp.lmain#branch
let band_error = abs(id_m1_t - id_m1p) - 0.02 * id_m1p
meas tran settled when band_error=0 cross=last
let startup_ns = 1e9 * settled
echo "startup_ns = $&startup_ns"
let id_m1n_ma = 1000 * id_m1n
echo "id_m1_ma = $&id_m1_ma"
echo "id_m1n_ma = $&id_m1n_ma"
let idd_ma = -1000 * i(vsupply)[last]
echo "idd_ma = $&idd_ma"
* supply power with the reference current, as the function bench reads it before the tones
let power_mw = idd_ma * v(supply)[last]
echo "power_mw = $&power_mw"
let bias_vdd = 0
foreach d $biasp
  let bias_vdd = bias_vdd + @n.xboard.xdut.xbias.{$d}.nsg13_lv_pmos[ids][last]
end
* the start-up comparator's pmos, off the margin list because it rests in triode
let bias_vdd = bias_vdd + @n.xboard.xdut.xbias.xmpk.nsg13_lv_pmos[ids][last]
let id_bias_ma = 1000 * bias_vdd + 0.1
echo "id_bias_ma = $&id_bias_ma"
* follower current per side from the supply balance, less iref, the bias and both m1
let id_m3_ma = (idd_ma - id_bias_ma - id_m1_ma - id_m1n_ma) / 2
echo "id_m3_ma = $&id_m3_ma"

let vg1_mv = 1000 * v(xboard.xdut.vg1)[last]
let vcas_mv = 1000 * v(xboard.xdut.vcas)[last]
let x_mv = 1000 * v(xboard.xdut.x_p)[last]
let o_mv = 1000 * v(xboard.xdut.xcore.o_p)[last]
echo "vg1_mv = $&vg1_mv"
echo "vcas_mv = $&vcas_mv"
echo "x_mv = $&x_mv"
echo "o_mv = $&o_mv"
.endc
.end
