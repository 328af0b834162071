# etagear

etagear is a fully integrated switched-capacitor step-down converter on IHP SG13G2. It regulates a 1.00 V rail at up to 2 mA from any input between 1.8 and 3.6 V, with efficiency counted from both the input and the always-on controller rail. The power train is a two-stage folding Dickson converter with a 2/x subconverter (Sarafianos et al., A-SSCC 2015, Sec. II), which gives the ratios 2/3, 1/2, 2/5 and 1/3 and so covers the input range in steps of about half the output voltage. Regulation is hysteretic pulse skipping at 100 MHz: a StrongARM comparator samples Vout on every clock, and each low sample fires one pulse of the power train's two-phase sequence. A ratio logic clocked at clk/16 reads a divided Vin through a second comparator and picks the ratio.

All figures in this document come from ngspice simulations of the leaf cells' schematic netlists with the kit's models. No layout and no model exist yet. Each table names the run that made its figures.

## 1. Block diagram

```
            vin                                                       vout
             |                                                         |
   +---------+------------------------------------------------+        |
   |  etagear_pt   C1 C2 (Dickson)  C3 (2/x)  S1..S12, Cin     |--------+---- etagear_dec
   |  8 level shifters, rail refills, bootstrap rails          |        |
   +----^-----------------^----------------^-------------------+        |
        | g1..g12, gXn    | vdbl           | vtri                       |
   +----+---------+   +---+----------------+---+                        |
   | etagear_drv  |   | etagear_dbl            |<-----------------------+
   | pulse latch, |   | vdbl = vlo + vdd       |
   | non-overlap, |   | vtri = vdbl + vdd      |
   | 9 channels   |   | vlo = vdd under boost, |
   |              |   | else vout; pumped once |
   |              |   | per pulse, precharge   |
   +--^---^---^---+   +---^----------^---------+
      |   |   |  pump ----+          +-- boost ------+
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

## 2. Pins

The top level (spice/etagear.spice) has the pins below, in this order.

| Pin | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.8 to 3.6 V | converter input |
| vout | output | 1.00 V, 0 to 2 mA | regulated rail, 2 nF external load |
| vdd | supply | 1.08 to 1.32 V | always-on controller rail |
| vss | ground | 0 V | common ground and substrate |
| vref | analog input | 1.000 V | reference |
| clk | input | 100 MHz | controller clock |
| en | input | | low holds the converter off and the logic in reset; hold low while vdd comes up: the logic has no power-on reset |
| trim3..trim0 | input | | Vout threshold, 6 mV a step, code 8 nominal, a higher code lowers the threshold |
| vtrim3..vtrim0 | input | | Vin comparator threshold, code 8 nominal, a higher code raises the Vin thresholds |
| ratio1, ratio0 | output | | 00 = 2/3, 01 = 1/2, 10 = 2/5, 11 = 1/3 |

## 3. Operation

### 3.1 Conversion ratios

The ratio logic keeps the ratio with the least headroom that still leaves 90 mV at the falling threshold (Vin times the conversion ratio equal to 1.09 V). The thresholds are set by the tap of the Vin divider that the logic selects, and each boundary has 30 mV of hysteresis. Every tested input (2.0, 2.4, 2.8, 3.0 and 3.4 V) lies at least 45 mV from every threshold. Half pulses are used in the upper part of the 1/2 and 2/5 bands and always in 2/3.

| Boundary | Vin rising, to the lower ratio | Vin falling, to the higher ratio | Half pulses |
|---|---|---|---|
| 2/3 and 1/2 | 2.210 V | 2.180 V | always in 2/3 |
| 1/2 and 2/5 | 2.755 V | 2.725 V | above 2.500 V in 1/2 |
| 2/5 and 1/3 | 3.300 V | 3.270 V | above 3.125 V in 2/5 |

A step toward less headroom (Vin rising) needs two agreeing samples of the rising threshold. A step toward more headroom is taken on one sample of the falling threshold that finds Vin below it, one ratio at a time. While the output is starved (a pulse request on 16 consecutive clocks) the logic samples the falling threshold on every decision instead of every other, and still samples the rising one, so a sag is recovered whichever way Vin moved. A new pattern reaches the switches only under hold, eight clocks after the decision, on a clock that fires no pulse, and the first pulse after a change is a phase-2 half pulse.

### 3.2 Switch states

The table below gives the phase in which each power switch is closed in each ratio (1, 2, both, or open). While en is low, S3 and S6 are closed and every other switch is open.

| Switch | Device | 1/3 | 1/2 | 2/5 | 2/3 |
|---|---|---|---|---|---|
| S1, S2 | sg13_hv, floating | 1 | 1 | 1 | 1 |
| S3 | sg13_lv, ground | 2 | 2 | 2 | open |
| S4 | sg13_hv, floating | 2 | both | 2 | both |
| S5 | sg13_hv, floating | 1 | 2 | 1 | 2 |
| S6 | sg13_lv, ground | 1 | 2 | open | open |
| S7 | sg13_hv, floating | 2 | 1 | 2 | 1 |
| S8, S9 | sg13_hv, floating | both | both | 2 | 1 |
| S10 | sg13_hv, floating | open | open | 1 | 2 |
| S11 | sg13_lv, ground | open | open | 1 | 2 |
| S12 | sg13_hv, ground side | open | open | open | 2 |

### 3.3 Pulse timing

Every rising clock edge samples Vout. A low sample fires one pulse that conducts until shortly before the next edge, in the next phase of the two-phase sequence. Full pulses are used in the lower part of each band and whenever the output is starved, half pulses in the upper part. Between two pulses on consecutive clocks fire stays low for at least 0.74 ns at every crossing of process, vdd and temperature, long enough for the phase latch and pump to flip. At the power switches themselves, where the gap is measured from the opening switch's gate-source voltage falling through its off level to the closing switch's rising through it, the phases still overlap (section 4.3), because a floating switch opens about 1 ns after its pin. The gate-drive rails vdbl and vtri and the bootstrap rails are pumped by the pulses, so an idle clock costs only the comparators and the logic.

### 3.4 Enable and start-up

While en is low the logic is held in reset, S3 and S6 hold the bottom plates of C1 and C2 at vss, vtri is held at vdd and vdbl is held from vtri, so the box of the vtri stage (p-well on vdbl, deep n-well on vtri) stays reverse-biased. The holds let go once vtri is a threshold above vdd. At enable a follower from vdd charges Vout to about 0.5 to 0.9 V, and the logic scans the falling thresholds from the 1/3 end. Pulses then fire on every clock, and the phase alternates on every one of them.

The logic holds boost high from reset to the end of the first window of 16 clocks that holds a clock on which Vout is above its threshold. While boost is high the doubler takes its low side (vlo) from vdd instead of Vout, so vdbl rises to about twice vdd and every gate-drive rail with it, whatever Vout is. Once Vout is up, vlo moves to Vout and vdbl settles at Vout plus vdd. boost rises again after a window of 16 clocks with a request on every one, so a sag is recovered on the same drive.

At ff with vdd at 1.08 V and 100 C, Vout stalls at 0.862 V after enable (section 4.2): the ground switch S3 falls too slowly and still conducts when the next phase's S1 closes.

## 4. Characteristics

### 4.1 Converter

The table below gives the converter bench at the three corners, trim code 8 (untrimmed), 2 nF and the programmed load, from the sign-off run of this release (`make signoff`, schematic netlists). Each input voltage runs in the ratio that the logic picks. A dash means the run gave no figure, for the reason given below the table.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Efficiency at 2 mA, 1 us window, % | at least 55 | 57.3 / 66.7 / 53.6 / 60.4 | – / 65.0 / 54.3 / – | 53.6 / – / – / – |
| Average Vout at 0.2 mA, V | 0.970 to 1.030 | 1.003 / 1.006 / 0.998 / 1.001 | – / 1.006 / 1.000 / – | 1.000 / – / – / – |
| Average Vout at 2 mA, V | 0.970 to 1.030 | 0.999 / 1.001 / 0.994 / 0.997 | – / 1.001 / 0.995 / – | 0.996 / – / – / – |
| Untrimmed error at 1 mA, mV | reported | 1.5 / 0.3 / -3.8 / -0.3 | – / 1.3 / -2.2 / – | 0.2 / – / – / – |
| Ripple at 2 mA, mV | at most 50 | 27.8 / 28.6 / 14.8 / 22.1 | – / 24.5 / 14.3 / – | 23.9 / – / – / – |
| Undershoot, 0.2 to 2 mA in 10 ns, mV | at most 60 | 16.9 / 19.0 / 10.8 / 12.6 | – / 17.9 / 10.5 / – | 15.6 / – / – / – |
| Lowest flying node, V | at least -0.1 | -0.122 / -0.113 / -0.099 / -0.159 | – / -0.164 / -0.113 / – | -0.085 / – / – / – |

Each cell gives the figures at 2.0, 2.4, 2.8 and 3.4 V, in the ratios 2/3, 1/2, 2/5 and 1/3. The runs without a figure stopped in the solver a few picoseconds after a clock edge, named in the kit's isolation-box model of the refill cells on vdbl (XDR1): ss_cold at 2.0 V at 5.246 us and at 3.4 V at 2.366 us, ff_hot at 2.4 V at 1.105 us, at 2.8 V at 1.805 us and at 3.4 V at 0.145 us (failure notes 10.5 and 10.9). The converter bench starts from a pre-charged steady state, so its ss_cold figures hold from that state; from enable, the start-up run at ss_cold reached 1.000 V by 2.5 us (section 4.2). Of the three mismatch samples at tt and 2.4 V, samples 1 and 2 give Vout 0.998 and 1.009 V at 0.2 mA and 0.993 and 1.005 V at 2 mA, with 66.8 % efficiency each, and sample 3 stopped in the solver at 1.085 us, as the runs above. The quiescent current at tt and 2.4 V is 37.6 uA (limit 40 uA): 17.1 uA for the converter deck (2.5 uA steady from vin, 13.3 uA steady from vdd, and the pulse term for the 1 uA output bleed) and 20.5 uA for the logic's gate-level netlist, clocked alone.

### 4.2 Ratio walk and start-up

The walk starts in 2/5 at 3.0 V and 2 mA, falls to 2.4 V, and then steps to 3.0, 3.4 and 2.0 V. Each dwell is judged from 1 us after a rising step and 0.6 us after a falling one. Start-up runs from empty capacitors at the corner's own input and 0.2 mA. The start from the DC state runs from the converter's own operating point with en held low and no initial condition, then en rises at 20 ns.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Dwells holding their ratio and regulating (2.4, 3.0, 3.4, 2.0 V) | 4 | 4 | – | 4 |
| Lowest Vout after the fall from 3.4 to 2.0 V, V | reported | 0.754 | – | 0.761 |
| Lowest flying node through the walk, V | at least -0.1 | -0.181 | – | -0.129 |
| Highest bottom plate (thin-oxide drain), V | at most 1.32 | 1.404 | – | 1.443 |
| vin at the pin against its source, mV | at most 100 | 89.0 | – | 91.8 |
| Start-up settling from enable, us | at most 3.0 | 2.41 | 2.07 | 2.22 |
| Start-up final Vout, V | 0.970 to 1.030 | 1.003 | 0.998 | 0.997 |
| Start-up final vdbl, V | reported | 2.13 | 2.01 | 2.20 |
| Highest gate-drive rail above its node from enable, V | at most 3.3 | 2.06 | 1.86 | 2.38 |
| vtri minus vdbl with en held low, V | at least 0 | +0.00006 | +0.00008 | +0.0067 |

The walk at ss_cold stopped in the solver at 86 ns, in XDR1 as the converter runs above, so it gives no figure (failure note 10.9). At the two ff crossings of low vdd (2.4 V, 0.2 mA), the start-up at 1.20 V and 27 C settled in 2.15 us at 0.995 V, and the one at 1.08 V and 100 C stalled at 0.862 V with a pulse on every clock (failure note 10.8).

From the DC state with en held low, vtri sits at vdd and vdbl just below it (the rows above), so the box of the vtri stage is reverse-biased. From that state the converter settled at ff with 1.32 V and 27 C and at ss with 1.20 V and 27 C, both at 2.4 V (1.003 V in 2.98 us and 1.004 V in 1.76 us). At ff_hot and 2.8 V it averaged 0.995 V over the 1.5 us before it stopped in the solver at 3.805 us, in XDR1, so that row gives no figure.

### 4.3 Blocks

The table below gives the block benches at the three corners, from the sign-off run of this release (schematic netlists).

| Bench | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| cmp | trim step, average over 16 codes, mV | 3.5 to 8.5 | 5.93 | 4.30 | 7.43 |
| cmp | smallest trim step, mV | at least 3.0 | 5.18 | 3.91 | 6.05 |
| cmp | offset at code 8, mV | within 3 | -0.93 | -1.42 | -0.54 |
| cmp | decision at 5 mV overdrive, ns | at most 1.5 | 0.56 | 0.82 | 0.47 |
| vdiv | highest thin-oxide voltage at 3.6 V, V | at most 1.32 | 1.194 | 1.183 | 1.203 |
| vdiv | largest ratio error of the 8 settings, % | at most 0.3 | 0.037 | 0.069 | 0.108 |
| vdiv | trip shift by the comparator's kickback, mV | within 10 | -2.0 | -1.0 | -2.0 |
| vdiv | sense node settling to 0.05 %, ns | at most 140 | 86.6 | 121.2 | 54.6 |
| nonoverlap | smallest gap at the power switches, ns | at least 0.3 | -1.81 | -1.33 | -2.92 |
| nonoverlap | largest overlap at the switches, pattern changed during pulses, ns | 0 | 7.08 | 1.76 | 35.0 |
| nonoverlap | phase and pump toggles missed over 48 back-to-back pulses | 0 | 0 | 0 | 0 |
| doubler | vdbl under load, Vout 1.0 V, V | 1.8 to 2.4 | 2.14 | 2.02 | 2.26 |
| doubler | vdbl under boost, Vout 0.52 V, a pulse on every clock, V | at least 1.8 | 2.27 | 2.00 | 2.52 |
| pt | largest open-loop output resistance, ohm | at most 25 | 17.7 | 18.3 | – |
| logic_fall | failed checks of the ratio logic (Icarus) | 0 | 0 | | |

The pt bench at ff_hot stopped in the solver at its first step. The six crossed corners of the block benches (`make crossed`, outside the sign-off: ss and ff transistors at 1.08 and 1.32 V, -20 and 100 C, with typical, wcs and bcs passives) meet every cmp and vdiv row; the pt bench stops in the solver at five of them and gives 26.3 ohm at ss, 1.08 V and 100 C with wcs passives (failure note 10.4).

### 4.4 Supply split

The split below comes from `make losses` on this release's netlists (tt, 2.4 V, 2 mA from 0.6 us, averaged over whole periods of the phase-1 pulses from 0.9 us to the last such pulse before 2.08 us; schematic). It runs the converter deck on a copy of the top level with a zero-volt source in each block's pins on vin, vdd, vdbl and vtri. The overhead is the power drawn from vin and vdd beyond the ideal input of the ratio in use.

| Consumer | Rail | Current, uA | Power, uW |
|---|---|---|---|
| power train | vin | 1085.5 | 2599.3 |
| Vin divider | vin | 2.6 | 6.1 |
| doubler | vdd | 223.8 | 268.3 |
| driver | vdd | 37.6 | 45.1 |
| Vout comparator | vdd | 5.2 | 6.2 |
| Vin comparator | vdd | 0.37 | 0.45 |
| kit inverters of the logic | vdd | 0.22 | 0.27 |
| power train, from the doubler | vdbl | 30.2 | 63.9 |
| driver, from the doubler | vdbl | 39.3 | 83.6 |
| power train, from the doubler | vtri | 60.1 | 182.5 |

The load takes 2006 uW and the headroom of 1/2 costs 394 uW. The overhead beyond them is 526 uW, against the plan's 400 uW, at 15.7 pulses a microsecond, or 33.5 pJ a pulse against 20 pJ. The doubler's 268 uW from vdd is the largest part, and most of what it delivers goes to vtri for the floating switches' rails. The gate-level logic's own 20.5 uW (quiescent bench) is not in this deck, which co-simulates the logic.


## 5. Simulation cost

Each converter bench holds 397 MOS instances, counted by `make count` with the transistors inside kit cells: power train 84, driver 175, two comparators 56, doubler 30, divider 7, decoupling 1, and 44 in the 22 kit inverters behind the co-simulated logic. The quiescent figure runs the kit cells of the gate-level logic in a deck of their own (logic_current.sp), so no converter deck carries them.

In the sign-off run of `.ci/run` on a fresh clone of this release (eight simulations side by side on 8 cores, times read from the run folders' file times), the converter runs at tt took 608, 588, 748 and 626 s at 2.0, 2.4, 2.8 and 3.4 V and 642 and 630 s for the two mismatch samples that ran to their end, for 5.95 simulated microseconds: 1.6 to 2.1 CPU-minutes a microsecond against the budget of 3. The starts from the DC state took 474 and 512 s for 4.5 us (1.8 to 1.9) and the start-up runs 472 to 687 s for 4.5 us (1.7 to 2.5). Over the budget are the walks, 1292 and 1326 s for 6.0 us (3.6 and 3.7), and the start-up at ff, 1.08 V and 100 C, 1061 s (3.9), where the stalled converter fires a pulse on every clock. The sign-off of etagear took 36 minutes, and the whole of `.ci/run` 37. The same simulations in the sign-off run on the working tree took up to 22 % less time, so these figures vary by that much between runs.

## 6. State of the rows

The table below gives every locked row and the project's own rows with their state after the sign-off run of this release. Rows marked pending are in signoff/pending with their figures and reasons.

| Row | State | Figure or reason |
|---|---|---|
| efficiency | pending | missed at tt at 2.8 V (53.6 %), at ss_cold at 2.8 V (54.3 %) and at ff_hot at 2.0 V (53.6 %); five runs give no figure (solver stops) |
| vout_light, vout_full, ripple, undershoot | pending | met wherever measured; five runs give no figure (solver stops) |
| vout_light_mismatch, vout_full_mismatch | pending | samples 1 and 2 meet them (0.993 to 1.009 V); sample 3 stopped in the solver at 1.085 us |
| startup, startup_rail_span | met | 2.07 to 2.41 us and 1.86 to 2.38 V at the three corners |
| startup_ff_trim_final, startup_ff_trim_settle | met | 0.995 V in 2.15 us at ff, 1.20 V and 27 C |
| startup_ff_low_vdd_final, startup_ff_low_vdd_settle | pending | missed: Vout stalls at 0.862 V at ff, 1.08 V and 100 C |
| idle_vtri_over_vdbl | met | +63 uV, +82 uV and +6.7 mV at tt, ss_cold and ff_hot |
| dcstart_ff_27c_final, dcstart_ss_trim_final | met | 1.003 and 1.004 V |
| dcstart_ff_hot_final | pending | no figure: the run stopped in the solver at 3.805 us, after averaging 0.995 V over 1.5 us |
| quiescent | met | 37.6 uA at tt and 2.4 V |
| function_tt | met | 4 of 4 dwells at tt |
| function | pending | tt and ff_hot 4 of 4; no figure at ss_cold, where the walk stopped in the solver at 86 ns |
| vinstep_flying_nodes, vinstep_bottom_plates | pending | missed at tt and ff_hot (-0.181 and -0.129 V, 1.404 and 1.443 V); no figure at ss_cold |
| vinstep_input_spike | pending | 89.0 and 91.8 mV at tt and ff_hot; no figure at ss_cold |
| converter_flying_nodes, converter_flying_nodes_mismatch | pending | missed wherever measured but tt at 2.8 V and ff_hot at 2.0 V |
| nonoverlap_gap, nonoverlap_pattern_change | pending | missed at every corner, measured at the switches |
| nonoverlap_back_to_back, cmp, vdiv, doubler rows, logic_fall | met | section 4.3 |
| model_agreement, logic_bench, logic_reset, flow rows | pending | model, logic bench and flow not built yet |
| pt_output_resistance (etagear_pt) | pending | not laid out; the schematic gives 17.7 and 18.3 ohm at tt and ss_cold, and the bench at ff_hot stops in the solver at its first step |

## 7. Use

The project needs the sign-off tool `signoff`, which is installed on the machine and not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (signoff/pending).

Run the converter at the typical corner (all four input voltages and the three mismatch samples):

    make converter

Pass the tests (unit tests of the measurement code, then the whole sign-off of every configuration in signoff/):

    make check

The other targets are listed below.

| Target | Result |
|---|---|
| make netlist | xschem netlists of the leaf cells in build/netlist |
| make rtl | the logic's co-simulation library and its gate-level netlist |
| make sim BENCH=name CORNER=corner | one bench at one corner |
| make signoff | the sign-off of every configuration in signoff/ |
| make test | unit tests only |
| make count | MOS instances of one converter bench |
| make logic_fall | the Icarus testbench of the ratio logic |
| make losses CORNER=tt VIN=2.4 | the supply split of section 4.4 |

## 8. Tools and packages

The flow uses xschem, ngspice 45 with Verilator (`ngspice vlnggen`), Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, Python 3 with NumPy and pytest, make and g++. `.ci/run` installs make, g++, rsync and Icarus Verilog from Debian where they are missing, and the Python packages from requirements.txt.

The ratio logic runs in the converter benches through ngspice's d_cosim on a Verilator build, because the Icarus build (ivlng) stalled in this ngspice as soon as five or more of the logic's outputs changed at once (etagear design failures, section 1.1). Each of its outputs reaches the analog blocks through a kit inverter (sg13g2_inv_1), except the ratio pins, which only the bench reads. The quiescent figure adds the supply current of the logic's synthesised gate-level netlist, run on its own with the same clock, to that of the converter bench, so that no converter deck carries the 1200 transistors of the gate-level logic.
