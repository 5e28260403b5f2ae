* wanted 0.9 and 2 ghz, blocker 1.25 ghz, each -40 dbm from 100 ohm, from tone_start
vap emf_p tp1 sin(0 4.47m 0.9g {tone_start})
vbp tp1 tp2 sin(0 4.47m 1.25g {tone_start})
vcp tp2 0 sin(0 4.47m 2g {tone_start})
van emf_n tn1 sin(0 -4.47m 0.9g {tone_start})
vbn tn1 tn2 sin(0 -4.47m 1.25g {tone_start})
vcn tn2 0 sin(0 -4.47m 2g {tone_start})
rsp emf_p rfin_p 50
rsn emf_n rfin_n 50
rlp rfout_p 0 50
rln rfout_n 0 50
