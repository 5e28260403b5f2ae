caudal_notch operating point after power-up
.include cells/caudal_notch.spice
.include benches/board.spice

vsupply supply 0 pwl(0 0 20n {vdd})
ven en 0 {vdd}
xboard rfin_p rfin_n rfout_p rfout_n en supply board
rsp rfin_p 0 50
rsn rfin_n 0 50
rlp rfout_p 0 50
rln rfout_n 0 50

.control
* one instance of each group, both sides, and every bias device
set core = ( xcore.xinp.xm1a xcore.xinn.xm1a xcore.xinp.xm2a xcore.xinn.xm2a xcore.xoutp.xm3a xcore.xoutn.xm3a xcore.xoutp.xm4a xcore.xoutn.xm4a )
set bias = ( xbias.xmref xbias.xmnk xbias.xmn xbias.xmnc xbias.xmls xbias.xmc xbias.xm2r xbias.xm1r xbias.xm4r )
set biasp = ( xbias.xmp0 xbias.xmp1 xbias.xmp4 xbias.xmpc0 xbias.xmpc )
set switch = ( xcore.xtank.xs1 xcore.xtank.xs2 xcore.xtank.xs3 xcore.xtank.xs4 )
set trap = ( xcore.xoutp.xs3a xcore.xoutp.xs3b xcore.xoutp.xs3c xcore.xoutp.xs3d )
set m1 = ( xcore.xinp.xm1a xcore.xinp.xm1b xcore.xinp.xm1c xcore.xinp.xm1d )
set m3 = ( xcore.xoutp.xm3a xcore.xoutp.xm3b )

foreach d $core $bias
  save @n.xboard.xdut.{$d}.nsg13_lv_nmos[vds] @n.xboard.xdut.{$d}.nsg13_lv_nmos[vdss]
end
foreach d $biasp
  save @n.xboard.xdut.{$d}.nsg13_lv_pmos[vds] @n.xboard.xdut.{$d}.nsg13_lv_pmos[vdss]
end
foreach d $m1 $m3
  save @n.xboard.xdut.{$d}.nsg13_lv_nmos[ids]
end
foreach d $switch $trap
  save @n.xboard.xdut.{$d}.nsg13_lv_nmos[gds] @n.xboard.xdut.{$d}.nsg13_lv_nmos[vgs] @n.xboard.xdut.{$d}.nsg13_lv_nmos[vth]
end
save i(vsupply)

* notch enabled: saturation margins, currents, switch s
tran 1n 2000n
let last = length(time) - 1
let headroom = 10
foreach d $core $bias
  let margin = @n.xboard.xdut.{$d}.nsg13_lv_nmos[vds][last] - @n.xboard.xdut.{$d}.nsg13_lv_nmos[vdss][last]
  if margin < headroom
    let headroom = margin
  end
end
* the model reports pmos vds and vdsat as positive magnitudes
foreach d $biasp
  let margin = @n.xboard.xdut.{$d}.nsg13_lv_pmos[vds][last] - @n.xboard.xdut.{$d}.nsg13_lv_pmos[vdss][last]
  if margin < headroom
    let headroom = margin
  end
end
let headroom_mv = 1000 * headroom
echo "headroom_mv = $&headroom_mv"

let current = 0
foreach d $m1
  let current = current + @n.xboard.xdut.{$d}.nsg13_lv_nmos[ids][last]
end
let id_m1_ma = 1000 * current
echo "id_m1_ma = $&id_m1_ma"
let current = 0
foreach d $m3
  let current = current + @n.xboard.xdut.{$d}.nsg13_lv_nmos[ids][last]
end
let id_m3_ma = 1000 * current
echo "id_m3_ma = $&id_m3_ma"
let idd_ma = -1000 * i(vsupply)[last]
echo "idd_ma = $&idd_ma"
* lna_bias with iref and the enable buffers, from the supply less both core branches
let id_bias_ma = idd_ma - 2 * (id_m1_ma + id_m3_ma)
echo "id_bias_ma = $&id_bias_ma"

let conductance = 0
foreach d $switch
  let conductance = conductance + @n.xboard.xdut.{$d}.nsg13_lv_nmos[gds][last]
end
let ron_s_ohm = 1 / conductance
let vov_s_mv = 1000 * (@n.xboard.xdut.xcore.xtank.xs1.nsg13_lv_nmos[vgs][last] - @n.xboard.xdut.xcore.xtank.xs1.nsg13_lv_nmos[vth][last])
echo "ron_s_ohm = $&ron_s_ohm"
echo "vov_s_mv = $&vov_s_mv"

* notch disabled: trap switch s3
alter ven dc = 0
tran 1n 2000n
let last = length(time) - 1
let conductance = 0
foreach d $trap
  let conductance = conductance + @n.xboard.xdut.{$d}.nsg13_lv_nmos[gds][last]
end
let ron_s3_ohm = 1 / conductance
let vov_s3_mv = 1000 * (@n.xboard.xdut.xcore.xoutp.xs3a.nsg13_lv_nmos[vgs][last] - @n.xboard.xdut.xcore.xoutp.xs3a.nsg13_lv_nmos[vth][last])
echo "ron_s3_ohm = $&ron_s3_ohm"
echo "vov_s3_mv = $&vov_s3_mv"
.endc
.end
