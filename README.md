# etagear

etagear is a fully integrated switched-capacitor step-down converter on IHP SG13G2. It regulates a 1.00 V rail at up to 2 mA from any input between 1.8 and 3.6 V. The power train is a two-stage folding Dickson converter with a 2/x subconverter (Sarafianos et al., A-SSCC 2015, Sec. II), which gives the ratios 2/3, 1/2, 2/5 and 1/3. Regulation is hysteretic pulse skipping at 100 MHz, and a ratio logic that moves at clk/16 picks the ratio from a divided Vin.

This release is the redrawn circuit: every leaf cell is a wired xschem drawing, gate drive is drawn only when pulses fire, and the converter bench runs in CI. It does not yet do its job at every point (section 3.4).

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

Every figure below comes from the schematic netlists of the leaf cells (no layout exists yet), simulated in ngspice with the kit's models, at the corner named. No figure comes from the model, which does not exist yet.

### 3.1 Converter

The table below gives the converter bench at tt (1.20 V, 27 C), trim codes 8 (untrimmed), from CI's sign-off run of this release on a clean clone, on the schematic. At 2.8 V the converter stayed in 1/2 instead of 2/5 (the Vin comparator's kickback moves its trip point by about 130 mV, signoff/pending).

| Figure | Limit | 2.0 V (2/3) | 2.4 V (1/2) | 2.8 V (1/2) | 3.4 V (1/3) |
|---|---|---|---|---|---|
| Efficiency at 2 mA, 1 us window | at least 55 % | 48.7 % | 57.5 % | 40.1 % | 37.0 % |
| Average Vout at 0.2 mA | 0.970 to 1.030 V | 0.998 V | 1.001 V | 0.992 V | 1.000 V |
| Average Vout at 2 mA | 0.970 to 1.030 V | 0.994 V | 0.997 V | 0.987 V | 0.950 V |
| Untrimmed error at 1 mA | reported | -13.8 mV | -10.9 mV | -7.3 mV | -2.1 mV |
| Ripple at 2 mA | at most 50 mV | 22.7 mV | 27.9 mV | 97.1 mV | 196 mV |
| Undershoot, 0.2 to 2 mA in 10 ns | at most 60 mV | 12.6 mV | 15.3 mV | 104 mV | 17.3 mV |

At ff_hot the converter regulates at 2.0 and 2.4 V (efficiency 48.3 and 57.0 %, Vout 0.993 and 0.996 V at 2 mA, ripple 22.9 and 30.6 mV), and the runs at 2.8 and 3.4 V stop in the solver. At ss_cold the bootstrap rails decay under the 2 mA load and Vout collapses (0.459 V at 2.4 V), and the runs at 2.0 and 3.4 V stop in the solver. The mismatch samples at tt and 2.4 V give 58.1 and 57.2 % and Vout 1.011 / 1.007 V and 1.007 / 1.002 V at 0.2 / 2 mA; the second sample stops in the solver at 1.88 us.

The quiescent current at tt and 2.4 V is 28.7 uA (limit 40 uA): 13.0 uA for the converter and 15.7 uA for the gate-level logic. Start-up from empty capacitors does not reach regulation at tt or ss_cold and stops in the solver at ff_hot. The ratio walk holds one of its four dwells at tt (1/2 at 2.4 V); it reaches 2/5 at 3.0 V, where Vout sags to 0.885 V, and loses Vout at 3.4 V. The lowest flying-capacitor node of the walk is -0.179 V at tt and -0.166 V at ss_cold (limit -0.3 V), and vin stays within 75.7 and 96.1 mV of its source (limit 100 mV).

### 3.2 Blocks

The table below gives the block benches on the schematic at the three corners (tt / ss_cold / ff_hot), from CI's sign-off run.

| Bench | Figure | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| cmp | trim step, average over 16 codes | 3.5 to 8.5 mV | 5.93 | 4.30 | 7.43 |
| cmp | smallest trim step | at least 3.0 mV | 5.18 | 3.91 | 6.05 |
| cmp | offset at code 8 | within 3 mV | -0.93 | -1.42 | -0.54 |
| cmp | decision at 5 mV overdrive | at most 1.5 ns | 0.56 | 0.82 | 0.47 |
| vdiv | highest thin-oxide voltage at 3.6 V | at most 1.32 V | 1.194 | 1.183 | 1.202 |
| vdiv | largest ratio error of the 8 settings | at most 0.3 % | 0.037 | 0.069 | 0.108 |
| nonoverlap | smallest gap between phases | at least 0.3 ns | 0.38 | 1.71 | 0.48 |
| nonoverlap | overlap with a pattern change under hold | 0 ns | 0 | 0 | 0 |
| doubler | vdbl under load | 1.8 to 2.4 V | 2.13 | 2.00 | 2.25 (run void, below) |
| pt | largest open-loop output resistance | at most 25 ohm | 19.8 | 19.3 (run void, below) | 20.7 |

The power-train bench prints 10.3 pJ of gate-drive energy a pulse in 1/2 at tt and 17 mV of input spike at 3.4 V. Its ss_cold run printed its output resistance and then stopped in the solver in its 1/2 to 2/3 ratio-step case, so signoff counts no figure there. The doubler bench at ff_hot printed its loaded figures and then did not finish its idle case in 30 minutes, so that run is void too; the bench is now limited to 5 minutes a run (tt and ss_cold take under a minute). The driver's nonoverlap bench prints 34 pJ a pulse from vdd and vdbl at tt with the power train's loads, and 6.3 uA at 100 MHz without pulses.

### 3.3 Simulation cost

Each converter bench holds 409 MOS instances, counted by `make count` with the transistors inside kit cells: power train 78, driver 204, two comparators 56, doubler 17, divider 7, decoupling 1, and 46 in the 23 kit inverters behind the co-simulated logic. That is 9 over the budget of 400 (signoff/pending). The quiescent figure runs the 160 kit cells of the gate-level logic in a deck of their own (logic_current.sp), so no converter deck carries them.

With eight runs side by side on this machine, the converter bench at tt took about 22 CPU-minutes for 3.6 simulated microseconds, about 6 CPU-minutes per microsecond, twice the budget of 3 (read from the process times of `make converter`). Looser tolerances (reltol 2e-3, vntol 0.1 mV) in the converter decks took a quarter off a 0.8 us trial. CI's wall time is in section 3.4.


### 3.4 State of the rows

The table below gives every locked row and the project's own rows with their state after CI's sign-off run of this release on a clean clone (the etagear configuration took about 92 minutes on 8 cores, most of it spent waiting for the walk at ff_hot, which ran to its 60-minute limit; that limit is now 45 minutes, and the etagear_pt configuration adds about 7 minutes; verdict SIGNOFF OPEN with every miss on the pending list). Rows marked pending are in signoff/pending with their figures and reasons.

| Row | State | Figure or reason |
|---|---|---|
| efficiency | pending | met at 2.4 V at tt and ff_hot (57.5, 57.0 %); missed at 2.0, 2.8 and 3.4 V, and at ss_cold, where the rails decay |
| vout_light, vout_full | pending | regulate at tt except 3.4 V at 2 mA (0.950 V); ss_cold collapses; no trim procedure yet (code 8) |
| ripple, undershoot | pending | 23 to 31 mV and 13 to 19 mV where the converter regulates; missed at 2.8 and 3.4 V at tt and at ss_cold |
| vout_light_mismatch, vout_full_mismatch | pending | samples 1 and 3 within 1.002 to 1.011 V; sample 2 stops in the solver |
| untrimmed_error (reported) | printed | -13.8 to -2.1 mV at tt |
| startup | pending | not regulated from empty capacitors |
| quiescent | met | 28.7 uA at tt and 2.4 V |
| function_tt, function | pending | one dwell of four at tt |
| vinstep_flying_nodes, vinstep_input_spike | pending | met at tt and ss_cold (-0.179 / -0.166 V, 75.7 / 96.1 mV); the walk at ff_hot runs past its time limit |
| model_agreement, logic_bench, logic_reset, flow rows | pending | model, logic bench and flow not built yet |
| block rows (cmp, vdiv, nonoverlap, doubler) | met but doubler_output at ff_hot | section 3.2; the doubler's ff_hot run is void (pending) |
| pt_output_resistance (etagear_pt) | pending | not laid out; schematic 19.8 / 20.7 ohm at tt / ff_hot, ss_cold run void |

## 4. Use

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the converter at the typical corner (all four input voltages and the three mismatch samples):

    make converter

Pass the tests (unit tests of the measurement code, then the whole sign-off of every configuration in signoff/):

    make check

Other targets: `make netlist` (xschem netlists of the leaf cells), `make rtl` (the logic's co-simulation library and its gate-level netlist), `make sim BENCH=name CORNER=corner`, `make signoff`, `make test` (unit tests only), `make count` (MOS instances of the converter benches).

## 5. Tools and packages

The flow uses xschem, ngspice 45 with Verilator (`ngspice vlnggen`), Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest, make and g++. `.ci/run` installs make, g++ and rsync from Debian where they are missing and the Python packages from requirements.txt.

The ratio logic runs in the converter benches through ngspice's d_cosim on a Verilator build, because the Icarus build (ivlng) stalled in this ngspice as soon as five or more of the logic's outputs changed at once (etagear design failures, section 1.1). Each of its outputs reaches the analog blocks through a kit inverter (sg13g2_inv_1). The quiescent figure adds the supply current of the logic's synthesised gate-level netlist, run on its own with the same clock, to that of the converter bench, so that no converter deck carries the 1200 transistors of the gate-level logic.
