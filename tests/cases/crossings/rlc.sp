RLC network with a parallel and a series resonance
* Parallel tank R1 C1 L1 beside a series branch R2 L2 C2, driven by a 1 A current
.param r1=1k c1=3.2p l1=2n r2=0.5 l2=10n c2=0.1p

Idrv 0 a dc 0 ac 1
R1 a 0 {r1}
C1 a 0 {c1}
L1 a 0 {l1}
R2 a b {r2}
L2 b c {l2}
C2 c 0 {c2}

.control
set num_threads=1
ac dec 400 0.5e9 10e9
let y = 1/v(a)
set wr_vecnames
set wr_singlescale
wrdata rlc.txt y
.endc
.end
