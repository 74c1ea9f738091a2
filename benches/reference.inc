* bench reference current, from its own rail with 10 MOhm of output resistance; the source
* stops while PD is high (node pd_source), as the system's bias block powers down with the macro
Vref_rail ref_rail 0 {vdd}
Gref ref_rail IREF ref_rail pd_source {10u*iref_tol/vdd}
Rref_out ref_rail IREF 10Meg
