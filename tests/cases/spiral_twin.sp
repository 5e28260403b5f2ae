spiral pi model against its python twin
* each coil twice, driven at p in a and at n in b, so two runs give all of y
.include ../../cells/inductor.spice

vpa1 pa1 0 dc 0 ac 1
vna1 na1 0 dc 0
xa1 pa1 na1 0 spiral l=0.5n
vpb1 pb1 0 dc 0
vnb1 nb1 0 dc 0 ac 1
xb1 pb1 nb1 0 spiral l=0.5n

vpa2 pa2 0 dc 0 ac 1
vna2 na2 0 dc 0
xa2 pa2 na2 0 spiral l=4.5n
vpb2 pb2 0 dc 0
vnb2 nb2 0 dc 0 ac 1
xb2 pb2 nb2 0 spiral l=4.5n

vpa3 pa3 0 dc 0 ac 1
vna3 na3 0 dc 0
xa3 pa3 na3 0 spiral l=16n
vpb3 pb3 0 dc 0
vnb3 nb3 0 dc 0 ac 1
xb3 pb3 nb3 0 spiral l=16n

.control
set num_threads=1
ac dec 5 1e8 2e10
wrdata spiral_twin_fitted.txt i(vpa1) i(vna1) i(vpb1) i(vnb1) i(vpa2) i(vna2) i(vpb2) i(vnb2) i(vpa3) i(vna3) i(vpb3) i(vnb3)
alterparam indq=1
alterparam rsheet_scale=1.32
reset
ac dec 5 1e8 2e10
wrdata spiral_twin_half.txt i(vpa1) i(vna1) i(vpb1) i(vnb1) i(vpa2) i(vna2) i(vpb2) i(vnb2) i(vpa3) i(vna3) i(vpb3) i(vnb3)
alterparam indq=2
alterparam rsheet_scale=0.68
reset
ac dec 5 1e8 2e10
wrdata spiral_twin_quarter.txt i(vpa1) i(vna1) i(vpb1) i(vnb1) i(vpa2) i(vna2) i(vpb2) i(vnb2) i(vpa3) i(vna3) i(vpb3) i(vnb3)
.endc
.end
