# etagear

etagear is a fully integrated switched-capacitor step-down converter on IHP SG13G2. It regulates a 1.00 V rail at up to 2 mA from any input between 1.8 and 3.6 V. The power train is a two-stage folding Dickson converter with a 2/x subconverter (Sarafianos et al., A-SSCC 2015, Sec. II), which gives the ratios 2/3, 1/2, 2/5 and 1/3. Regulation is hysteretic pulse skipping at 100 MHz, and a ratio logic that moves at clk/16 picks the ratio from a divided Vin.

This release adds a Vout precharge from vdd for start-up, level shifters inside their switches' isolation boxes, a driver whose phases keep their gap at every corner, a 200 pF input bypass and a ratio logic that drops to 2/3 in two steps after a large fall of Vin. At tt the converter starts from empty capacitors and regulates at every input voltage. The ratio walk, efficiency at 2.0 and 2.8 V, the thin-oxide limit on the bottom plates and the ss_cold corner are still open (section 3.4).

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
   | 9 channels   |   | pumped once per pulse, |
   |              |   | vout precharge at en   |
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

Every figure below comes from the schematic netlists of the leaf cells (no layout exists yet), simulated in ngspice with the kit's models, at the corner named, in CI's sign-off run of this release on a clean clone, unless a paragraph names another run. No figure comes from the model, which does not exist yet.

### 3.1 Converter

The table below gives the converter bench at tt (1.20 V, 27 C), trim codes 8 (untrimmed). Each input voltage runs in the ratio the logic picks from the divided Vin.

| Figure | Limit | 2.0 V (2/3) | 2.4 V (1/2) | 2.8 V (2/5) | 3.4 V (1/3) |
|---|---|---|---|---|---|
| Efficiency at 2 mA, 1 us window | at least 55 % | 53.7 % | 66.5 % | 53.9 % | 60.8 % |
| Average Vout at 0.2 mA | 0.970 to 1.030 V | 1.000 V | 1.005 V | 0.997 V | 1.000 V |
| Average Vout at 2 mA | 0.970 to 1.030 V | 0.995 V | 1.000 V | 0.993 V | 0.996 V |
| Untrimmed error at 1 mA | reported | -1.0 mV | -2.2 mV | -5.0 mV | -0.9 mV |
| Ripple at 2 mA | at most 50 mV | 20.9 mV | 29.3 mV | 15.2 mV | 22.7 mV |
| Undershoot, 0.2 to 2 mA in 10 ns | at most 60 mV | 13.8 mV | 16.5 mV | 11.0 mV | 14.0 mV |

At ss_cold the converter regulates at all four input voltages: efficiency 55.9, 66.5, 57.0 and 63.3 %, Vout 0.996 to 1.000 V at 2 mA and ripple 15.5 to 26.8 mV. At ff_hot it regulates at 2.4 V (62.2 %, 0.998 V, ripple 27.0 mV). The runs at 2.0 and 3.4 V stop in the solver at 2.87 and 3.06 us, in the deep-n-well diode of the isolation box of the refill cell RF3, and the run at 2.8 V fires fewer than two pulses in its 0.25 us window at 1 mA, so it gives no figure. Of the three mismatch samples at tt and 2.4 V, the first gives 66.4 % and Vout 1.007 / 1.003 V at 0.2 / 2 mA and the third 65.9 % and 1.015 / 1.011 V. The second stops in the solver at 2.20 us, in the same diode of RF3, and gives no figure.

The loss at tt, 2.4 V and 2 mA beyond the load's power and the headroom of 1/2 is 0.46 mW, against the budget of 0.4 mW, or 28 pJ a pulse at 16.5 pulses a microsecond. The split below comes from a copy of the converter deck with zero-volt sources in the top level's supply branches, run by hand on this release's netlists (tt, 2.4 V, 2 mA from 0.6 us, averaged over 17 whole pulse periods from 0.97 to 2.00 us). It is not part of CI. Over that window the efficiency is 69.9 %, while the converter bench's own window, which starts 0.3 us after its load step and corrects for the stored energy, gives 66.5 %, or 0.61 mW beyond load and headroom. The difference between the two windows is not traced.

| Consumer | Current | Power | A pulse |
|---|---|---|---|
| doubler, from vdd (vdbl and vtri) | 240.6 uA | 0.289 mW | 17.5 pJ |
| driver core, from vdd | 36.7 uA | 0.044 mW | 2.7 pJ |
| Vout comparator | 5.2 uA | 0.006 mW | 0.4 pJ |
| Vin comparator and logic outputs | 0.6 uA | 0.001 mW | 0.04 pJ |
| vin beyond half the load (bottom plates, junctions, refills) | 51.9 uA | 0.124 mW | 7.5 pJ |
| total | | 0.464 mW | 28.1 pJ |

The doubler delivers 37.0 uA of vdbl to the power train and 42.4 uA to the driver, and 68.1 uA of vtri to the power train, whose refills feed the floating switches' rails. In 2/3 at 2.0 V the pulses come 29 a microsecond and the doubler draws 449 uA from vdd (the same kind of deck at 2.0 V, run on the netlists of an earlier commit of this release, before the start-up follower and the 200 pF bypass), so the gate-drive rails, not the switches' conduction, set the efficiency there.

The ratio walk at tt holds and regulates 1/2 at 2.4 V, 2/5 at 3.0 V and 1/3 at 3.4 V (Vout 1.002, 0.996 and 0.995 V over the dwell windows). After the fall to 2.0 V the logic steps to 2/5 and then straight to 2/3, the first 2/3 pulses drive n1b to -0.255 V, and the run stops in the solver at n1b at 4.42 us, so the walk gives no figure (design failures, section 7.41). Up to that stop vin stays within 98.8 mV of its source and the highest bottom plate is 1.43 V, above the 1.32 V that the thin-oxide ground switches may see. At ss_cold the walk runs to its end, holds only 1/2, and collapses in 2/5 (0.92 V in the 3.0 V dwell, 0.35 V after); its lowest flying node is -0.293 V, its highest bottom plate 1.45 V and vin stays within 74.8 mV of its source. At ff_hot the walk holds the first three dwells (Vout 0.999, 0.992 and 0.993 V) and stops the same way at 4.44 us, with its lowest flying node at -0.290 V, its highest bottom plate at 1.45 V and vin within 91.5 mV of its source up to the stop.

Start-up from empty capacitors at 0.2 mA settles in 2.43 us at tt (vdbl last, Vout within 2 % at 1.85 us). At ss_cold Vout stops at 0.52 V, where the doubler cannot lift vdbl above 0.95 V under the driver's load, and at ff_hot the run stops in the solver at 0.38 us (design failures, section 7.27). The quiescent current at tt and 2.4 V is 31.3 uA (limit 40 uA): 2.5 uA steady from vin, 11.1 uA steady from vdd, a pulse term of 1.2 uA for the 1 uA output bleed, and 16.4 uA in the logic's gate-level netlist, clocked alone.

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
| nonoverlap | smallest gap between phases | at least 0.3 ns | 0.36 | 0.73 | 0.33 |
| nonoverlap | overlap with a pattern change under hold | 0 ns | 0 | 0 | 0 |
| doubler | vdbl under load | 1.8 to 2.4 V | 2.13 | 2.00 | 2.25 |
| pt | largest open-loop output resistance | at most 25 ohm | 17.7 | 18.3 | no figure |

The power-train bench at ff_hot stops in the solver at its first step, in the deep-n-well diode of RF3's isolation box, the same diode as the converter runs at ff_hot. Full pulses conduct 7.8 / 7.3 / 7.9 ns and half pulses 3.5 / 3.1 / 3.2 ns in the nonoverlap bench, and the driver draws 22.9 / 23.1 / 23.9 pJ a pulse with the bench's loads. The gap is now taken from analog phase levels interpolated on both edges. The two-level measure of the last release printed 0.49 ns at tt where the gap was 0.03 ns (design failures, section 7.36).

### 3.3 Simulation cost

Each converter bench holds 400 MOS instances, counted by `make count` with the transistors inside kit cells: power train 84, driver 190, two comparators 56, doubler 20, divider 7, decoupling 1, and 42 in the 21 kit inverters behind the co-simulated logic. The quiescent figure runs the kit cells of the gate-level logic in a deck of their own (logic_current.sp), so no converter deck carries them.

In CI's run, with eight runs side by side on 8 cores, the four converter runs at tt took 14.5 to 18.7 minutes each for 5.75 simulated microseconds, 2.5 to 3.3 CPU-minutes a microsecond against the budget of 3 (2.53, 2.75, 2.86 and 3.25 at 2.4, 2.0, 3.4 and 2.8 V, read from the run folders' file times). The light-load phase grew from 1.05 to 3.2 us so that its average spans three whole pulse periods. CI's wall time is in section 3.4.

### 3.4 State of the rows

The table below gives every locked row and the project's own rows with their state after CI's sign-off run of this release on a clean clone (61 minutes on 8 cores, against the budget of 60: the etagear configuration's benches took 56 minutes and the power train's 4). Both configurations end in SIGNOFF OPEN with the pending list of this release; the power train's needed one row more than the run's commit carried (see below), and with it that configuration was run through signoff again. Rows marked pending are in signoff/pending with their figures and reasons.

| Row | State | Figure or reason |
|---|---|---|
| efficiency | pending | met at tt at 2.4 and 3.4 V (66.5, 60.8 %) and missed at 2.0 and 2.8 V (53.7, 53.9 %); met at ss_cold at all four; ff_hot gives a figure only at 2.4 V (62.2 %) |
| vout_light, vout_full, ripple, undershoot, untrimmed_error | pending | met wherever measured; three ff_hot runs give no figure |
| vout_light_mismatch, vout_full_mismatch | pending | samples 1 and 3 met; sample 2 stops in the solver |
| startup | pending | met at tt (2.43 us); ss_cold stops at 0.52 V, ff_hot stops in the solver |
| quiescent | met | 31.3 uA at tt and 2.4 V |
| function_tt, function | pending | the walk at tt stops in the solver after the jump to 2/3 (section 3.1) |
| vinstep_flying_nodes, vinstep_input_spike | pending | no figure at tt; met at ss_cold (-0.293 V, 74.8 mV); ff_hot stops as tt |
| vinstep_bottom_plates | pending | 1.43 to 1.45 V against 1.32 V, tt and ff_hot up to their stops |
| block rows (cmp, vdiv, nonoverlap, doubler) | met | section 3.2 |
| model_agreement, logic_bench, logic_reset, flow rows | pending | model, logic bench and flow not built yet |
| pt_output_resistance (etagear_pt) | pending | not laid out; the schematic gives 17.7 and 18.3 ohm at tt and ss_cold, and the bench at ff_hot stops in the solver at its first step, in RF3's isolation box |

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
