* wanted 0.9 and 2 ghz, blocker 1.25 ghz, each -40 dbm from 100 ohm, from 0.8 us
vap emf_p tp1 sin(0 4.47m 0.9g 0.8u)
vbp tp1 tp2 sin(0 4.47m 1.25g 0.8u)
vcp tp2 0 sin(0 4.47m 2g 0.8u)
van emf_n tn1 sin(0 -4.47m 0.9g 0.8u)
vbn tn1 tn2 sin(0 -4.47m 1.25g 0.8u)
vcn tn2 0 sin(0 -4.47m 2g 0.8u)
rsp emf_p rfin_p 50
rsn emf_n rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50
