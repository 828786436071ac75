# Adaptive comparator

`irilay/sizing/spice/cmp_adc.spice` holds the alternative high-side comparator with its gate driver. It has the ports of `cmp_cg`, so a bench can swap the two, and it is built only from the kit's 5 V devices and MIM capacitors.

This note describes the comparator as the sizing study chose it. The block `cmp_adc` that is drawn has every PMOS well on `vctl`, a wider input pair, a stronger gate path, a timer with more range, and a wider sample clock, blanking latch and late detector; the rectifier note (Layout of the comparator and the bias) gives the changes, their reasons and the drawn cell's figures.

## Circuit

The comparator turns the switch on at zero offset and leaves the turn-off to a timer. The timer starts when the switch turns on and ends its conduction after a time set by the voltage `vc` on a 2 pF capacitor. At every turn-off a clocked latch checks whether the rail had already fallen below `vout`, and a switched-capacitor pump steps `vc` up (turn off earlier) when it had and down when it had not. After about a dozen cycles the turn-off lands just before the crossing, whatever the comparator's own turn-off delay. At DC the rail never dips below `vout`, a watchdog clears `vc`, the timer stays idle, and only the zero-offset comparator drives the switch.

| Port | Function |
|---|---|
| `rail` | rail input (source of `XM1`, gate of the detector's `XLIa`), drain side of the switch |
| `vout` | reference input, driver supply |
| `gp` | switch gate, low while the switch conducts |
| `vctl` | supply of the logic, the timer, the detector and the pump |
| `gnd` | ground |
| `nbias` | gate line of the shared NMOS bias mirror |

### Turn-on

The input is a PMOS common-gate pair. `XM2` is diode-connected from `vout` and `XM1` has its source, and its own well, on the rail. Each side sinks two bias units through a cascode (`XMC1`, `XMC2`) that hides the units' drains from the decision node `sense`. An inverter turns `sense` into `below`, and a NOR of `below` and the blanking latch drives the three-stage driver on `vout`. `XRC` holds `ref` against the rail's coupling through `XM1`, without which a starved bias lets `ref` follow the rail and the switch never turns on. A small current (`XH1`, `XH2`) is added to `sense` while the switch is on, which gives about 9 mV of hysteresis and stops the switch chattering when the rail crosses `vout` slowly.

### Turn-off

The node `ramp` is precharged to `vctl` while the switch is off and discharged from turn-on by `XT3`, whose gate is `vc`, through three bias units that cap the current. When `ramp` falls through an inverter threshold it sets the blanking latch, which turns the switch off and holds it off. The latch is cleared when the comparator reports the rail below `vout`, or by a timeout of about 15 ns at DC, where the rail never falls. The comparator's own turn-off, about 4.5 ns late, remains as a backstop while the timer has not yet learnt the cycle.

### Lateness loop

`gp` rising through a skewed inverter, whose threshold lies near `vout` minus the switch threshold, starts a sample pulse of a few ns. During it a StrongARM latch compares `rail` with `vout` and charges the fine step capacitor (20 fF) to `vctl` when the rail is below (late) or to `gnd` when it is above (early). A late decision also charges a second 20 fF capacitor, so steps towards an earlier turn-off are about one and a half times the steps back. When the turn-off came from the backstop rather than the timer, a late decision charges a 206 fF capacitor as well, so the loop crosses the range where the timer is idle in a few cycles. After the pulse all step capacitors share their charge with `vc` until the next turn-off.

At lock a late decision moves the turn-off 0.3 to 0.4 ns earlier and an early one 0.2 to 0.3 ns later. The detector samples a little after the gate crosses the threshold, and the steps towards early are the larger, so the limit cycle sits between about -0.8 and -0.1 ns, always before the crossing.

### DC, leak and bias loss

The watchdog node `quiet` is reset whenever `below` is high and charges slowly otherwise. With no dip of the rail for about 0.3 us it clears `vc`. A 50 nA leak (`XLK`) keeps `vc` defined at the operating point. With `nbias` off, `XNB1` to `XNB3` hold `sense` low, so `gp` stays at `vout` and nothing floats.

| Group | Devices (W/L in um, MIM in um) |
|---|---|
| input pair | `XM1`, `XM2` P 2/1; cascodes `XMC1`, `XMC2` N 0.42/0.5; `ref` hold `XRC` P 4/4 |
| bias units | `XU11`, `XU12`, `XU21`, `XU22` (input), `XU31` to `XU33` (timer cap), `XU41` (timeout), N 4.2/2, 2 uA each |
| first inverter, NOR | P 0.42 / N 1; NOR P 0.84 / N 0.42; L = 0.5 |
| driver (`vout`) | P 2 / N 1, P 8 / N 3, P 48 (nf 4) / N 16 (nf 2), L = 0.5 |
| hysteresis, bias loss | `XH1` P 0.42/4, `XH2` N 0.42/0.5; `XNB1` P 0.42/8, `XNB2` N 0.42/2, `XNB3` N 0.42/0.5 |
| timer | `XT1` P 0.84/0.5, `XT3` N 0.42/4, `XT2` N 0.42/0.5, keeper `XT4` P 0.42/4, `XCR` MIM 2 x 2 (9 fF) |
| blanking, timeout | NOR3 and NOR2 latch, P 0.84 / N 0.42; `XBT1` P 0.42/2, `XBTC` N 4/1 gate, three inverters |
| sample pulse | `XK1` P 2/0.5, N 0.42/1; delay `XK5n` N 0.42/20 with `XK5c` N 2/2; NOR P 2 / N 1 and 0.42 |
| detector | tail N 2/0.5, inputs N 1/0.5, latch N and P 1/0.5, four precharge P 0.42/0.5, two output inverters 0.42 |
| pump | switches 0.42/0.5 (0.84 for the coarse step); `XCS`, `XCS3` MIM 3 x 3 (20 fF each), `XCS2` 10 x 10 (206 fF), `XCC` 32 x 32 (2.07 pF) |
| watchdog, leak, decoupling | `XW1` P 0.42/8, `XWC` P 3/2 gate, `XW5` N 0.42/0.5; `XLK` N 0.42/8; `XNBC` N 8/8 gate |

The subcircuit holds 130 instances. Five of them are MIM capacitors of about 1150 um2 in all, which can sit above the transistors.

## Characterisation

`python3 -m irilay.sizing.adc_study` runs ten decks at each corner (tt at 27 C, ss at -40 C, ff at 85 C), each in its own folder under `build/adc_study/` with one ngspice thread and at most two runs at once. It writes `irilay/sizing/data/comparator_adc.json`, which names the command, the simulator and a hash of the netlist, and holds the sizing rows in the layout of `comparator_cg.json`. `load_table()` refuses a missing, garbled or incomplete table.

- The reference switch is `pfet_g5v0d10v5` W = 300 um, nf = 12 (and 150 um, nf = 6), L = 0.5 um, with source and well on an ideal 3.3 V `vout` and drain on the rail. `vctl` is an ideal 3.3 V. The bias is 2 uA into a diode-connected `nfet_g5v0d10v5` of 4.2/2 um, the size of one unit.
- The AC rail is max(0, 3.8 sin wt) at 13.56 MHz from an ideal source, 60 cycles with a 50 ps step, from `vc` = 0. Turn-off error is the time from the rail falling through `vout` to the gate rising through `vout` minus the switch threshold (|Vgs| at 0.1 uA per square and |Vds| = 0.1 V), negative when early. Turn-on delay is measured the same way on the rising rail.
- Settled figures are taken over the last 20 cycles. A run settles at the first cycle from which every error stays within the range of those 20 cycles widened by 0.1 ns. The effective turn-off is the root mean square of the late part of the errors, since reverse charge grows with the square of the delay.
- Switching charge is the charge drawn from `vout` and `vctl` per cycle, less the off-state static current. The difference between 300 and 150 um gives the part per um of switch width. `bench_reverse_pct` is the reverse over forward charge of the switch itself in this bench, counted while the rail is below `vout` and the gate is more than 0.5 V below it.
- The DC deck holds the rail at 0 V, ramps it in 2 us to 20 mV above `vout`, holds it for 10 us, then sweeps it from 50 mV below to 50 mV above `vout` and back in 20 us each. The threshold is rail minus `vout` where the gate crosses the switch threshold.
- The handover deck runs 40 AC cycles, then holds the rail 20 mV above `vout` for 3 us. The bias-off deck grounds `nbias` and holds the rail at 1.65 V.

## Results

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| switch threshold, \|Vgs\| (V) | 0.985 | 1.160 | 0.828 |
| settled at cycle, 300 / 150 um | 12 / 11 | 11 / 11 | 11 / 11 |
| turn-off error, mean (ns), 300 um | -0.46 | -0.46 | -0.44 |
| turn-off error, range (ns), 300 um | -0.73 to -0.17 | -0.78 to -0.11 | -0.68 to -0.19 |
| turn-off error, mean (ns), 150 um | -0.46 | -0.48 | -0.46 |
| effective turn-off (ns) | 0 | 0 | 0 |
| turn-on delay (ns), 300 / 150 um | 3.33 / 3.28 | 3.16 / 3.12 | 3.39 / 3.35 |
| `vc` at lock (V) | 1.79 | 1.78 | 1.77 |
| switching charge, 300 / 150 um (pC per cycle) | 2.99 / 2.34 | 2.81 / 2.18 | 3.21 / 2.56 |
| `q_pc_per_um` (fC/um) / fixed part (pC) | 4.36 / 1.37 | 4.20 / 1.23 | 4.33 / 1.59 |
| of which from `vctl` (pC per cycle, mean uA) | 0.72, 9.8 | 0.63, 8.5 | 0.83, 11.2 |
| `rail` pin charge (pC per cycle) | 0.088 | 0.087 | 0.088 |
| static current, `vctl` / `vout` / `rail`, switch on (uA) | 0.11 / 4.06 / 4.06 | 0.12 / 4.05 / 4.05 | 0.12 / 4.07 / 4.07 |
| static current, switch off, `vctl` / `vout` (uA) | 0.22 / 4.06 | 0.25 / 4.05 | 0.23 / 4.07 |
| `i_static_ua`, one comparator on, with half the bias | 9.23 | 9.23 | 9.26 |
| DC hold at +20 mV: gate on, edges | on, 0 | on, 0 | on, 0 |
| turn-on / turn-off threshold at DC (mV) | -9.4 / -18.5 | -6.4 / -15.1 | -12.5 / -21.9 |
| handover to DC: timer turn-offs, last at (us) | 12, 0.27 | 11, 0.25 | 12, 0.28 |
| bias off: gate (V), drain of `vout` and `vctl` (nA) | 3.30, 0.3 | 3.30, 0.2 | 3.30, 4.0 |
| 1.6 uA bias: settled at, turn-off mean, turn-on (ns) | 12, -0.44, 3.46 | 12, -0.47, 3.28 | 12, -0.44, 3.53 |
| run time of the ten decks (s) | 661 | 646 | 817 |

The 150 um switch settles as fast as the 300 um one, so the loop does not depend on the gate's load. Every cycle has exactly one turn-off, no settled cycle turns off late, and `bench_reverse_pct` reads 0.0 at every corner. One study takes about 18 minutes on two processes, and a 60-cycle AC deck about a minute.

The static offset is negative, so the switch turns on while the rail is still 6 to 13 mV below `vout`. It comes from the difference in drain voltage between `XM1`, whose drain trips the inverter near 1.2 V, and the diode `XM2`. It adds nothing to the DC drop, because the switch is fully on at any rail above `vout`.

Note that the input pair draws its 4 uA per side from `vout` and from the rail, not from `vctl`. A control current read at the `vctl` pin alone sees about 0.1 uA of each comparator at DC and misses the 8 uA of a conducting one. With one comparator on, one off and the 2 uA bias, the DC charging phase draws about 14 uA in all. In AC the logic draws 8.5 to 11.2 uA from `vctl` on average, which the `vctl` filter has to carry.

## Planted fault

With every bias unit (`XU`) at a tenth of its width, the timer's current is capped at a tenth and can no longer end the cycle in time. The backstop comparator, now on 0.2 uA per unit, turns the switch off 11.4 to 12.6 ns late, and the loop sits at its top (`vc` = 3.3 V). The turn-on delay grows to 4.6 to 5.2 ns. The reverse charge of the switch in this bench is 284 to 341 % of its forward charge, and slope times delay squared over 2 x 45 Ohm predicts 470 to 570 % against the 2 % row, so the reverse-charge row catches the fault. At DC the faulted comparator still holds the switch on at +20 mV with a threshold of -3 to -7 mV. The table's `bias_tenth` rows hold these figures.

A patch that narrows only the four input-stage units is not caught once the loop has settled. The turn-on delay grows to 4.6 to 5.2 ns, but the timer still has its full current, and within 17 to 22 cycles the loop brings the turn-off back to about -0.44 ns with no reverse charge. The planted patch must therefore narrow the units that cap the timer.

## Against the budget

The turn-off budget is met with margin in this bench. The effective turn-off delay is 0 against 0.7 ns at every corner and width, because the limit cycle stays 0.1 to 0.8 ns before the crossing. Turning off about 0.45 ns early costs about 0.3 pC of forward charge through 45 Ohm, under 1 % of the 36.9 pC that a half cycle of 1 mA carries.

The DC row is met from the comparator's side. At 20 mV above `vout` the switch is on with no edge for 10 us at every corner, the timer is cleared within 0.3 us of the last dip of the rail, and the static offset only helps. The 14 uA that both comparators and the bias draw in the DC charging phase cost about 1.4 % of DC efficiency, within the 2 % that a 20 uA control current was given.

The turn-on is not compensated. At 3.2 to 3.4 ns it is about a third of the conduction window of a 3.8 V peak with `vout` near 3.5 V, the same as `cmp_cg`, and the `ac` bench should show the loss in Vout/Vpeak and PCE.

## Open points

- The loop starts from `vc` = 0 and needs 11 or 12 cycles, and 17 to 22 under the input-stage fault, against the 20 settling cycles of the `ac` bench. A bench that starts `vc` near 1.8 V, or longer settling, avoids measuring an unsettled loop.
- In the rectifier the rail is not ideal. After an early timer turn-off the rail rises with the switch open, and the blanking latch relies on the comparator seeing the rail fall below `vout` before the 15 ns timeout. This has not been run in the `ac` or `burst` bench.
- In a 100 ps run some of the detector's decisions on the 20 mV of a DC rail came out wrong, which the watchdog makes harmless at DC. AC decisions see 50 mV or more but have been checked only at 50 ps, so the `ac` bench's 100 ps step needs one comparison against 50 ps.
- Mismatch is not characterised. The input pair's offset moves only the DC threshold and the backstop, while the detector's offset divided by the rail's slope shifts the lock point.
- The crossing runs (slow and cold, fast and hot at low supply) and a `vctl` below `vout` are not yet made.
