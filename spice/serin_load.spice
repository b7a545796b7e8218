* serializer latch input pair with its wire, a bench load for iqbuf
.subckt serin_load vdd vss in_p in_n

* self-biased tail, about 1 mA
xrb vdd nb vss rppd w=1e-6 l=48e-6 m=1 b=0
xmb nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmt tail nb vss vss sg13_lv_nmos w=40u l=0.5u ng=4 m=1

* input pair and loads
xm1 o_n in_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xm2 o_p in_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xr1 vdd o_n vss rppd w=2e-6 l=3.4e-6 m=1 b=0
xr2 vdd o_p vss rppd w=2e-6 l=3.4e-6 m=1 b=0

* wire to the serializer
cw1 in_p vss 20f
cw2 in_n vss 20f
.ends
