** Behavioural comparators for the ideal-comparator check of the rectifier benches only, never part of the block.
** The gate goes to gnd while rail is above vout and to vout otherwise. The 5 mV tanh and the 20 ps
** lag keep the switching edge smooth enough for the solver, and nbias is only tied off.

.subckt cmp_ideal rail vout gp vctl gnd nbias
BON on gnd V = 0.5 * (1 + tanh((v(rail) - v(vout)) / 5m))
RLAG on late 1k
CLAG late gnd 20f
BGATE gp gnd V = v(vout, gnd) * (1 - v(late, gnd))
RTIE nbias gnd 1G
.ends cmp_ideal

* DELAYED by an ideal line, driven by a buffer and matched at its far end
.subckt cmp_ideal_delayed rail vout gp vctl gnd nbias delay=1n
BON on gnd V = 0.5 * (1 + tanh((v(rail) - v(vout)) / 5m))
RLAG on lag 1k
CLAG lag gnd 20f
EDRIVE drive gnd lag gnd 1
TLINE drive gnd late gnd Z0=1k TD={delay}
RMATCH late gnd 1k
BGATE gp gnd V = v(vout, gnd) * (1 - v(late, gnd))
RTIE nbias gnd 1G
.ends cmp_ideal_delayed
