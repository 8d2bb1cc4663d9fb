* ---------------------------------------------------------------------------
* baluns.inc  bench lattice baluns and IF loads
* ---------------------------------------------------------------------------

* Lattice balun, 50 ohm single-ended (s, g) to rdiff differential (p, n).
* L and C are off-chip parts, so they are ideal with their Q 20 loss in series.
* lpin resonates the pins' differential capacitance cpin at f0.
.subckt balun_lattice s g p n rdiff=200 f0=900meg q=20 cpin=0.4p
.param w0   = {2*3.14159265*f0}
.param zm   = {sqrt(50*rdiff)}
.param lb   = {zm/w0}
.param cb   = {1/(w0*zm)}
.param rl   = {w0*lb/q}
.param rc   = {1/(w0*cb*q)}
.param lsh  = {1/(w0*w0*cpin)}
.param rsh  = {w0*lsh/q}
Lsp s  sp1 {lb}
Rsp sp1 p  {rl}
Csn s  sn1 {cb}
Rsn sn1 n  {rc}
Cgp g  gp1 {cb}
Rgp gp1 p  {rc}
Lgn g  gn1 {lb}
Rgn gn1 n  {rl}
Lsh p  sh1 {lsh}
Rsh sh1 n  {rsh}
.ends balun_lattice

* IF pin load, one side
.subckt if_load out
Rl out 0 10k
Cl out 0 1p
.ends if_load

* TEST pin load
.subckt test_load out
Rl out 0 1meg
Cl out 0 10p
.ends test_load
