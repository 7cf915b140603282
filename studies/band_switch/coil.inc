* Ideal coupled coils of the switched spiral (study only)

* The outer coil runs from A to TP and from TN to B, the inner coil from TP through CT to TN.
* Each coil is split into halves so that the taps and CT exist; k_half couples the halves of one
* coil and sets only the common mode. Each half carries half the series resistance that gives its
* whole coil q_whole at f_q_hz, so the differential loss does not depend on k_half.
.param l_oh={l_outer/(2*(1+k_half))} l_ih={l_inner/(2*(1+k_half))}
.param m_coil={k_coil*sqrt(l_outer*l_inner)}
.param k_cross={m_coil/(4*sqrt(l_oh*l_ih))}
.param r_oh={6.283185307179586*f_q_hz*l_outer/(2*q_whole)} r_ih={6.283185307179586*f_q_hz*l_inner/(2*q_whole)}

.subckt coil a b tp tn ct
* outer halves
Loa a xoa {l_oh}
Roa xoa tp {r_oh}
Lob tn xob {l_oh}
Rob xob b {r_oh}

* inner halves around CT
Lia tp xia {l_ih}
Ria xia ct {r_ih}
Lib ct xib {l_ih}
Rib xib tn {r_ih}

* couple every pair of halves
Kout Loa Lob {k_half}
Kin Lia Lib {k_half}
Kaa Loa Lia {k_cross}
Kab Loa Lib {k_cross}
Kba Lob Lia {k_cross}
Kbb Lob Lib {k_cross}
.ends
