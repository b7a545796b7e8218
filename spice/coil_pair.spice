* center-tapped coils of the I and Q tanks
.subckt coil_pair i_p i_n q_p q_n ctap l_diff=0.9741n k_ct=0.5 c_end=50f k_iq=0.01

* the halves of one coil couple by k_ct, so each half is smaller than l_diff/2
.param l_half={l_diff/(2*(1+k_ct))}
.param r_half={3.14159265e10*l_diff/(2*coil_q)}

* four equal cross terms give a differential coupling of exactly k_iq
.param k_cross={k_iq*(1+k_ct)/2}

* i coil
li_a i_p i_a {l_half}
ri_a i_a ctap {r_half}
ri_b ctap i_b {r_half}
li_b i_b i_n {l_half}
ki li_a li_b {k_ct}

* q coil
lq_a q_p q_a {l_half}
rq_a q_a ctap {r_half}
rq_b ctap q_b {r_half}
lq_b q_b q_n {l_half}
kq lq_a lq_b {k_ct}

* winding capacitance, returned to the center tap because it is AC ground
ci_p i_p ctap {c_end}
ci_n i_n ctap {c_end}
cq_p q_p ctap {c_end}
cq_n q_n ctap {c_end}

* i to q
k_aa li_a lq_a {k_cross}
k_bb li_b lq_b {k_cross}
k_ab li_a lq_b {k_cross}
k_ba li_b lq_a {k_cross}
.ends
