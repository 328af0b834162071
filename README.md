# etagear

etagear is a fully integrated switched-capacitor step-down converter on IHP SG13G2. It regulates a 1.00 V rail at up to 2 mA from any input between 1.8 and 3.6 V. The power train is a two-stage folding Dickson converter with a 2/x subconverter (Sarafianos et al., A-SSCC 2015, Sec. II), which gives the ratios 2/3, 1/2, 2/5 and 1/3. Regulation is hysteretic pulse skipping at 100 MHz, and a ratio logic that moves at clk/16 picks the ratio from a divided Vin.

This release carries thin-oxide ground switches on vdd drive, a bootstrap chain whose rails hold at 2 mA, and a Vin comparator that the divider shields from its own kickback. At tt the converter regulates at every input voltage and holds three of the four ratio dwells of the walk, but start-up, the ss_cold corner and several solver stops keep it short of its job (section 3.4).

## 1. Block diagram

```
            vin                                                       vout
             |                                                         |
   +---------+------------------------------------------------+        |
   |  etagear_pt   C1 C2 (Dickson)  C3 (2/x)  S1..S12, Cin     |--------+---- etagear_dec
   |  8 level shifters, 9 rail refills, bootstrap rails        |        |
   +----^-----------------^----------------^-------------------+        |
        | g1..g12, gXn    | vdbl           | vtri                       |
   +----+---------+   +---+----------------+---+                        |
   | etagear_drv  |   | etagear_dbl            |<-----------------------+
   | pulse latch, |   | vdbl = vout + vdd      |
   | non-overlap, |   | vtri = vdbl + vdd      |
   | 9 channels   |   | pumped once per pulse  |
   +--^---^---^---+   +---^--------------------+
      |   |   |  pump ----+
      |   |   +-- hold, half, channel bits ----------+
      |   | dp                                       |
   +--+---+------+   vref   +-------------+  vinhi +-+------------------+
   | etagear_cmp |<---------| etagear_cmp |------->| ratio_sel          |
   | vout loop   |   req -----------------------> | ripple clk/16,     |
   +------^------+          +------^------+  vclk  | hold sequence      |
          vout                     | sense, <------+--------------------+
                                   | vrefs    vsel
                            +------+------+
                            | etagear_vdiv|<--- vin, vref
                            +-------------+
```

## 2. Ports

The top level (spice/etagear.spice) has these ports, in this order.

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 to 3.6 V | converter input |
| vout | output | 1.00 V, 0 to 2 mA | regulated rail, 2 nF external load |
| vdd | supply | 1.08 to 1.32 V | always-on controller rail |
| vss | ground | 0 V | common ground and substrate |
| vref | analog input | 1.000 V | reference |
| clk | input | 100 MHz | controller clock |
| en | input | | low holds the converter off and the logic in reset |
| trim3..trim0 | input | | Vout threshold, 6 mV a step, code 8 nominal |
| vtrim3..vtrim0 | input | | Vin comparator threshold, code 8 nominal |
| ratio1, ratio0 | output | | 00 = 2/3, 01 = 1/2, 10 = 2/5, 11 = 1/3 |

## 3. Results

Every figure below comes from the schematic netlists of the leaf cells (no layout exists yet), simulated in ngspice with the kit's models, at the corner named, in CI's sign-off run of this release on a clean clone. No figure comes from the model, which does not exist yet.

### 3.1 Converter

The table below gives the converter bench at tt (1.20 V, 27 C), trim codes 8 (untrimmed). Each input voltage runs in the ratio the logic picks from the divided Vin.

| Figure | Limit | 2.0 V (2/3) | 2.4 V (1/2) | 2.8 V (2/5) | 3.4 V (1/3) |
|---|---|---|---|---|---|
| Efficiency at 2 mA, 1 us window | at least 55 % | 54.6 % | 67.5 % | 55.0 % | 62.1 % |
| Average Vout at 0.2 mA | 0.970 to 1.030 V | 0.998 V | 1.006 V | 0.997 V | 1.001 V |
| Average Vout at 2 mA | 0.970 to 1.030 V | 0.995 V | 1.001 V | 0.994 V | 0.996 V |
| Untrimmed error at 1 mA | reported | -2.9 mV | -4.6 mV | -4.9 mV | -0.9 mV |
| Ripple at 2 mA | at most 50 mV | 21.2 mV | 31.1 mV | 15.6 mV | 22.3 mV |
| Undershoot, 0.2 to 2 mA in 10 ns | at most 60 mV | 11.6 mV | 19.2 mV | 10.6 mV | 14.0 mV |

At ff_hot the converter regulates at 2.4 and 3.4 V (efficiency 62.4 and 55.2 %, Vout 0.998 and 0.994 V at 2 mA, ripple 26.9 and 23.2 mV), and the runs at 2.0 and 2.8 V stop in the solver. At ss_cold it regulates at 3.4 V (64.2 %, 0.998 V, ripple 22.2 mV). At 2.0 and 2.8 V the phase-1 pulses stop within 1 us and Vout collapses, because vdbl sits at 1.27 V there (section 3.2), and the run at 2.4 V stops in the solver. Of the three mismatch samples at tt and 2.4 V, the third gives 66.9 % and Vout 1.020 / 1.014 V at 0.2 / 2 mA. The first two fire fewer than two pulses in the 1.05 us light-load window, so they give no figure (signoff/pending).

The loss at tt, 2.4 V and 2 mA beyond the load's power and the headroom of 1/2 is 0.63 mW against the budget of 0.4 mW, read from the converter record over its efficiency window. vin supplies 1.131 mA where half the load is 1.000 mA (0.31 mW), and vdd supplies 0.32 mW. With 15 pulses a microsecond that is 42 pJ a pulse: 21 pJ from vdd and 21 pJ as vin charge beyond half the load (the doubler's share drawn from Vout, bottom plates, deep n-well junctions and refills). The nonoverlap bench gives 22.7 pJ a pulse for the driver with the power train's loads, and the power-train bench 28.5 pJ of gate drive a pulse in 1/2, both at tt.

The ratio walk at tt holds and regulates its first three dwells (1/2 at 2.4 V, 2/5 at 3.0 V and 1/3 at 3.4 V, Vout 1.001, 0.990 and 0.994 V). It then stops in the solver at 4.71 us, 0.6 us after Vin falls to 2.0 V, before the 2/3 dwell is judged, so the walk gives no figure. At ff_hot it holds the first two dwells and has reached 1/3 at 3.4 V when it stops at 3.77 us. At ss_cold Vout collapses from the first dwell on. Up to those stops the lowest flying-capacitor node is -0.255 V at tt and -0.116 V at ff_hot, and the highest bottom plate is 1.47 V at tt and 1.43 V at ff_hot, above the 1.32 V that the thin-oxide ground switches may see. At ss_cold the walk ran to its end: lowest node -0.184 V, highest bottom plate 1.13 V, and vin 139.7 mV from its source.

Start-up from empty capacitors does not reach regulation (section 7.27 of the design failures). The quiescent bench gives no figure: with no load, Vout rises by about 1 uV/us between pulses (about 5 nA into the output), so the bench has no droop to refill and stops, as it must. Its steady currents at tt and 2.4 V are 2.5 uA from vin and 11.0 uA from vdd.

### 3.2 Blocks

The table below gives the block benches at the three corners (tt / ss_cold / ff_hot).

| Bench | Figure | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| cmp | trim step, average over 16 codes | 3.5 to 8.5 mV | 5.93 | 4.30 | 7.43 |
| cmp | smallest trim step | at least 3.0 mV | 5.18 | 3.91 | 6.05 |
| cmp | offset at code 8 | within 3 mV | -0.93 | -1.42 | -0.54 |
| cmp | decision at 5 mV overdrive | at most 1.5 ns | 0.56 | 0.82 | 0.47 |
| vdiv | highest thin-oxide voltage at 3.6 V | at most 1.32 V | 1.194 | 1.183 | 1.203 |
| vdiv | largest ratio error of the 8 settings | at most 0.3 % | 0.037 | 0.069 | 0.108 |
| vdiv | trip shift by the comparator's kickback | within 10 mV | -1.0 | -3.0 | 0.0 |
| vdiv | sense node settling to 0.05 % | at most 140 ns | 86.6 | 121.3 | 54.6 |
| nonoverlap | smallest gap between phases | at least 0.3 ns | 0.49 | no figure | 0.49 |
| nonoverlap | overlap with a pattern change under hold | 0 ns | 0 | no figure | 0 |
| doubler | vdbl under load | 1.8 to 2.4 V | 2.13 | 1.27 | 2.25 |
| pt | largest open-loop output resistance | at most 25 ohm | 17.6 | 18.3 | 18.4 |

The power-train bench also prints 28.5 / 23.6 / 32.5 pJ of gate drive a pulse in 1/2, and its ground switches' drains reach 1.41 V in its open-loop 2/3 case, where it holds Vout at 1.30 V. The nonoverlap bench at ss_cold stops in its own measurement: an interpolation of the phase signal gives -inf, which its control script cannot compare. vdbl at ss_cold is held down by its own hold PMOS: the PMOS that keeps vdbl at vdd while Vout is low is switched off only once vdbl is a PMOS threshold above vdd, and below that it conducts from vdbl back into vdd against the pump (design failures, section 7.29). At tt the driver draws 22.7 pJ a pulse (1.3 pJ from vdd, 21.4 pJ from vdbl) and 6.3 uA at 100 MHz without pulses.

### 3.3 Simulation cost

Each converter bench holds 398 MOS instances, counted by `make count` with the transistors inside kit cells: power train 84, driver 190, two comparators 56, doubler 18, divider 7, decoupling 1, and 42 in the 21 kit inverters behind the co-simulated logic (the ratio pins leave through the bridge alone). The quiescent figure runs the kit cells of the gate-level logic in a deck of their own (logic_current.sp), so no converter deck carries them.

In CI's run, with eight runs side by side on 8 cores, the four converter runs at tt took 10.1 to 12.9 minutes each for 3.6 simulated microseconds, 2.8 to 3.6 CPU-minutes a microsecond against the budget of 3 (read from the run folders' file times). CI's wall time is in section 3.4.

### 3.4 State of the rows

The table below gives every locked row and the project's own rows with their state after CI's sign-off run of this release on a clean clone (75 minutes on 8 cores, most of it the start-up run at ss_cold, which ran to its 60-minute limit). Rows marked pending are in signoff/pending with their figures and reasons. That run ended in SIGNOFF FAIL for both configurations, because the pending list of its commit predated it. The list was then rewritten from the run's reports, and no circuit, bench or configuration changed after the run, With the rewritten list the etagear_pt configuration was run through signoff again and ends in SIGNOFF OPEN; the etagear configuration was not run again.

| Row | State | Figure or reason |
|---|---|---|
| efficiency | pending | met at tt at 2.4, 2.8 and 3.4 V (67.5, 55.0, 62.1 %) and missed at 2.0 V (54.6 %); met where ff_hot and ss_cold regulate |
| vout_light, vout_full | pending | met wherever the converter regulates; ss_cold at 2.0 and 2.8 V collapses, and three runs stop in the solver |
| ripple, undershoot | pending | 15 to 31 mV and 9 to 20 mV where the converter regulates |
| vout_light_mismatch, vout_full_mismatch | pending | sample 3 met (1.020 / 1.014 V); samples 1 and 2 give no light-load figure |
| untrimmed_error (reported) | printed | -4.9 to -0.9 mV at tt |
| startup | pending | not regulated from empty capacitors |
| quiescent | pending | no figure: Vout rises with no pulse at zero load |
| function_tt, function | pending | three dwells of four at tt before the solver stops |
| vinstep_flying_nodes, vinstep_input_spike, vinstep_bottom_plates | pending | section 3.1 |
| block rows (cmp, vdiv) | met | section 3.2 |
| nonoverlap rows, doubler_output | pending at ss_cold | section 3.2 |
| model_agreement, logic_bench, logic_reset, flow rows | pending | model, logic bench and flow not built yet |
| pt_output_resistance (etagear_pt) | pending | not laid out; the schematic meets it at every corner (17.6 / 18.3 / 18.4 ohm) |

## 4. Use

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the converter at the typical corner (all four input voltages and the three mismatch samples):

    make converter

Pass the tests (unit tests of the measurement code, then the whole sign-off of every configuration in signoff/):

    make check

Other targets: `make netlist` (xschem netlists of the leaf cells), `make rtl` (the logic's co-simulation library and its gate-level netlist), `make sim BENCH=name CORNER=corner`, `make signoff`, `make test` (unit tests only), `make count` (MOS instances of the converter benches).

## 5. Tools and packages

The flow uses xschem, ngspice 45 with Verilator (`ngspice vlnggen`), Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest, make and g++. `.ci/run` installs make, g++ and rsync from Debian where they are missing and the Python packages from requirements.txt.

The ratio logic runs in the converter benches through ngspice's d_cosim on a Verilator build, because the Icarus build (ivlng) stalled in this ngspice as soon as five or more of the logic's outputs changed at once (etagear design failures, section 1.1). Each of its outputs reaches the analog blocks through a kit inverter (sg13g2_inv_1), except the ratio pins, which only the bench reads. The quiescent figure adds the supply current of the logic's synthesised gate-level netlist, run on its own with the same clock, to that of the converter bench, so that no converter deck carries the 1200 transistors of the gate-level logic.
