Cross-coupled pair admittance, tt corner

.lib cornerMOSlv.lib mos_tt

.control
set corner = tt
.endc

.include pair_core.inc
.end
