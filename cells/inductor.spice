* lumped spiral, q of 8 at 0.9 and 2.0 ghz
* for the stability runs, indq=1 swaps in a loss that keeps q at 8 or more from 2.5 to 10 ghz,
* and indq=2 one that keeps q at 7.2 or more from 0.1 to 0.9 ghz
.param indq=0
.subckt inductor p n l=1n
.param w0={6.2831853*0.1e9} w1={6.2831853*0.9e9} w2={6.2831853*2.0e9} w3={6.2831853*2.5e9}
.param rs={indq > 1.5 ? l*w0/8 : indq > 0.5 ? l*w3/8 : l*w1*w2/(8*(w1+w2))}
.param rp={indq > 1.5 ? 8*l*w1 : indq > 0.5 ? 1e9 : 8*l*(w1+w2)}
lcoil p mid {l}
rseries mid n {rs}
rshunt p n {rp}
.ends inductor
