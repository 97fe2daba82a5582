# Rufsdm

Rufsdm is a second-order switched-capacitor delta-sigma modulator for the biopotential channel of a
wearable ECG and EEG chip. It is hard IP in IHP SG13G2, built on the 1.2 V sg13_lv transistors,
cap_cmim capacitors and rppd resistors, and works from 1.08 to 1.32 V and -20 to 85 C. The
modulator takes a 256 kHz clock and a 0.5 V differential reference, has a full scale of +-0.5 V
differential and an oversampling ratio of 128, and targets 76 dB of peak SNDR over a 1 kHz band.
A sinc3 decimator by 128 follows it with 22-bit words at 2 kS/s.

A static input, CHOP, chops the first amplifier at fs/2 for channels where electrode offset and
drift below 1 Hz matter. With CHOP low the choppers stay in their through position and the
modulator meets its specification as it does unchopped; with CHOP high the amplifier's offset and
flicker are moved to fs/2, where the loop keeps them out of the band.

The loop is two delaying integrators in cascade with distributed one-bit feedback (a1 = 1/5,
a2 = 1/4). Both integrators use bottom-plate sampling, and their noise is counted as charge at the
virtual ground: kT/C of each phase and the amplifier's noise are folded over the oversampling
ratio, and that count sizes the 1 pF sampling capacitor.

```
 INP,INN --1k-- switchcap1 -- chopper_input -- ota -- chopper_output --v1-- switchcap2 -- ota --v2-- comparator --> BS
                ^ REFP, REFN  ^ CHIA, CHIB            ^ CHA to CHBB         ^ DAC phases                  |
 CLK, CHOP ------------------------------------------- clockgen <----------------------------------- BS
 bias --> IB1, IB2, VCMI = VDD/4, VCMO = VDD/2
```

Every analog block is on transistors, and the whole modulator does its job in ngspice at the four
corners. The first integrator's two cells (ota and switchcap1) are drawn, clean in DRC and LVS,
and every bench simulates them from their extracted layout. They are drawn apart, as two cells, so
the wires that join them (both virtual grounds and both outputs, about 170 um) are not drawn. The
joint1 subcircuit in circuit/integrator1.sp gives each of them an estimated 20 fF until
integrator1 is drawn as one cell. The other cells are simulated from their schematics with
estimated wire loads. A real-number SystemVerilog model, whose parameters come from block runs at
the same corner, gives the SNDR, SFDR and dynamic range, and agrees with the transistors on the
bitstream mean. The sinc3 decimator is synthesisable SystemVerilog, checked word by word in Icarus
and routed on sg13g2_stdcell. The datasheet is doc/datasheet.md.

## Cells

Each leaf cell is one hand-written SPICE subcircuit in `circuit/`. `integrator1`, `integrator2` and
`rufsdm` are wiring levels above them.

| Cell | Ports | Content |
|---|---|---|
| ota | VDD VSS INP INN OUTP OUTN IBIAS VCMO CMC PHI1 PHI1B PHI2 PHI2B | PMOS-input folded cascode, 10 uA, 160 um2 input devices, 8 um long sinks and sources, switched-capacitor CMFB, own cascode bias from IBIAS; drawn |
| bias | VDD VSS IB1 IB2 VCMI VCMO | beta multiplier with rppd and start-up, 1 uA at tt, rppd divider with cap_cmim decoupling |
| comparator | VDD VSS INP INN STROBE BS BSB | StrongARM latch with a NAND SR latch |
| clockgen | VDD VSS CLK BS PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E DACP DACPB DACN DACNB STROBE CHOP CHA CHAB CHB CHBB CHIA CHIB | non-overlap latch, RC early phases, DAC gating, and the chopper phases: a divide-by-two clocked through ten RC stages about 215 ns after PHI1E rises, held reset while CHOP is low, with non-overlapping CHA and CHB for the output chopper and CHIA and CHIB for the input chopper, nested about them; kit standard cells |
| chopper_input | VSS AP AN BP BN CHA CHB | four 0.5 um NMOS switches at VCMI between the virtual grounds and the input pair's gates, through on CHA, crossed on CHB (in integrator1 on CHIA and CHIB) |
| chopper_output | VDD VSS AP AN BP BN CHA CHAB CHB CHBB | four transmission gates between the amplifier's outputs and v1, at most 10 kohm at ss_cold |
| switchcap1 | VDD VSS INP INN REFP REFN VCMI VGP VGN OUTP OUTN PHI1 PHI1B PHI1E PHI2E DACP DACPB DACN DACNB | input and DAC transmission gates, virtual-ground switches, Cs1 1.0 pF and Ci1 5.0 pF from 0.5 pF cap_cmim units; drawn |
| switchcap2 | as switchcap1, with VCMO, PHI2 and PHI2B | v1 gates, Cs2 250 fF with bottom plates to VCMO in phase 2, Cd2 100 fF, Ci2 1.0 pF, 0.3 pF output load |
| rufsdm | VDD VSS CLK CHOP INP INN REFP REFN BS | the modulator; CHOP high chops the first amplifier |
| sinc3 (rtl/sinc3.sv) | clk rst_n bs data[21:0] valid | decimator, SystemVerilog |

CHOP is a static logic input. Both choppers take the same phases, and swap once a cycle in phase 1,
after the phase-1 transients of the virtual grounds have settled and long before Cs2 samples v1.
The input chopper's lines (CHIA, CHIB) are nested about the output chopper's: the input gates
float while the output chopper swaps, so that the output's step does not pass charge through an
input switch at the instant it opens or closes (design note: input chopper timing).
The CMFB inside the ota senses the amplifier's own outputs, inside the choppers.

Phase 1 is while CLK is high and phase 2 while it is low. The comparator decides when STROBE rises
at the start of phase 1, and both integrators take the decision in phase 2. BS high means a
decision of +1, which connects the P-side DAC plates to REFP and the N-side plates to REFN.

## Model

The real-number model (model/rufsdm_model.sv) runs once per clock cycle in Icarus. The input is
sampled with its noise at the end of phase 1. At the end of phase 2 each integrator moves by the
charge that its capacitors bring, through the amplifier's finite gain, then settles, steps as its
phase-2 switches open, and the comparator decides on v2 against its offset and its memory of the
last decision.

The charge balance at each virtual ground, from the end of phase 1 to the end of phase 2, is

    v' + (1 + a + cp) e(v') = v + (1 + cp) e(v) + q

where e(v) is the amplifier input needed to hold an output v, a the sum of the capacitor ratios
switched in phase 2, cp the virtual-ground capacitance over Ci, and q the charge over Ci
(a1 x - r1 y Vref + offset1 for the first integrator, a2 v1 - b2 y Vref + offset2 for the second).
From the end of phase 2 to the next phase 1, v1 steps by step1 + step1_y y + step1_x x and v2 by
step2 + step2_y y, with y the decision used in that phase 2 (design note: first integrator's
step at the end of phase 2); the model keeps v1 and v2 at the end of phase 2 as v1_end and
v2_end. STROBE rises with PHI1, about 40 ns after PHI2E has fallen, so the comparator decides on v2
after its step. Settling in phase 2
starts with a kick of the output against the step, slews to within slew x tau of its target and
ends on a single pole. The output is then clipped. Thermal noise is white at the input, and flicker
noise is the sum of 18 one-pole sections, three a decade from 0.05 Hz, weighted to a 1/f density.

| Parameter | Meaning | Block run (model bench and modulator bench) |
|---|---|---|
| a1, r1, a2, b2 | input and reference coefficients of the first integrator (Cs1/Ci1 and the plates' coupling to the virtual grounds), Cs2/Ci2, Cd2/Ci2 | bench/model_settling.sp, eight cycles in which input and decision move apart, after 20 cycles in which the amplifiers' input common mode settles; least squares on the change over phase 2, taken as charge through the amplifier tables of the model's own equation |
| offset1, offset2 | charge over Ci that phase 2 adds beside the coefficients | the same fits |
| step1, step1_y, step1_x, step2, step2_y | step of each output from the end of phase 2 to the next phase 1: constant, per decision, and for v1 per volt of input | the same run, least squares on the decision and the next cycle's input |
| error1, error2 | input needed for each output, -0.8 to 0.8 V | bench/model_gain1.sp and model_gain2.sp, gain of each amplifier as loaded in phase 2 against held output, integrated |
| clip1, clip2 | output where the gain has fallen to a tenth | the same sweeps |
| kick, slew, tau (each integrator) | phase-2 settling | bench/model_settling.sp, worst of the steps of at least 0.1 V on v1 and 0.04 V on v2, or of the largest step where none is that large |
| phase2_time | early phase-2 width | bench/model_settling.sp |
| thermal, flicker | input-referred rms in 1 kHz (estimate) | bench/noise.sp with rufsdm.noise |
| chop, chop_ripple, chop_offset | chopped mode (0 or 1), v1's fs/2 ripple about its unchopped path (V, positive in the through position), residual chopped offset added to the sampled input (V) | model bench only, from the offset bench and the offset budget (below) |
| comparator_offset, comparator_hysteresis | flip point and decision memory at VCMO | bench/comparator_offset.sp, without mismatch |
| parasitic1, parasitic2 | virtual-ground capacitance over Ci | estimates, 0.2 and 1.0 (about 1 pF of input-pair gate) |
| transfer2, transfer3 | static transfer of the first sampling path, x + c2 x^2 + c3 x^3 | bench/int1_transfer.sp, charge per cycle at eleven DC levels from -0.5 to +0.5 V, least squares (model bench only) |

The transfer bench (bench/int1_transfer.sp) runs the first integrator with the clock generator and
bias, its inputs through 1 kohm a side, and holds each level for two cycles with decisions +1 then
-1, so that the reference charge cancels; the step of v1 over the two cycles, less the step at zero
input, is the charge per cycle. The fit gives the gain error, c2 and c3 with their standard errors
from the scatter about the fit. A harmonic at -6 dBFS is printed as a value only where its
coefficient stands at more than three standard errors (transfer_hd2_resolved and
transfer_hd3_resolved are then 1), and otherwise as the bound that the coefficient plus three
standard errors sets. The model applies x + c2 x^2 + c3 x^3 to the sampled input. This holds only
what a DC level that has settled completely shows: the sampled charge's dependence on the level,
from the MIM capacitors' voltage coefficient as the kit models it and from charge injection that
depends on the level. Because each window takes +1 then -1, a reference charge that depends on the
signal cancels, and at DC the switches settle completely, so their resistance does not show. The
model holds neither of those, no distortion that depends on frequency or on the input's slope, no
nonlinearity of the second integrator's sampling path and no comparator metastability.

In chopped mode (chop = 1) the choppers swap as phase 1 starts, after the phase-2 step and before
the comparator decides. Ci1 holds its charge while the amplifier's offset changes sign, so v1
crosses to the other side of its unchopped path: it lies chop_ripple above that path in the
through position and chop_ripple below it in the crossed one, and it alternates by twice
chop_ripple at fs/2. At each swap the input gates also cross to the other virtual ground holding
the amplifier's input, whose sign at the gates the swap reverses, so twice that charge, with
parasitic1 standing for the gates, moves onto Ci1; v1 loses about 2 parasitic1/A of itself a cycle.
The residual chopped offset, chop_offset, is added to every sampled input.
The divider's reset leaves the choppers through, so the first swap after reset crosses them. A
run started from a state in chopped mode must also be given the position that its next swap gives
(+chop_next=1 for through, -1 for crossed), and v1_start is then taken to lie on the side of the
other position. With chop = 0 the other two parameters have no effect, and the bitstreams and
traces are exactly those of the model before the chopped mode was added (tests/test_chop.py holds
their digests for a tone run and a run from a state with the tt parameters).

The model bench prints SNDR and SFDR of a 250 Hz tone at -6 dBFS over 2^18 cycles (Hann window,
coherent bin, 1 kHz band with bins 0 to 2 left out, so flicker is counted from 2.9 Hz) and the
dynamic range. Dynamic range is the power of a full-scale sine over the in-band noise and
distortion with a -60 dBFS input, that is the SNDR at -60 dBFS plus 60 dB. It also prints each
integrator's largest output within phase 2 with the kick included (v1_swing, v2_swing) and its
headroom to the clipping level (headroom1_v, headroom2_v), which the rows model_headroom1 and
model_headroom2 hold at zero or more at every corner. Noise comes from seeded generators with
fixed seeds. The comparator's own noise and the second integrator's noise are not modelled.

The bench repeats both runs in chopped mode (chop_sndr_db, chop_dr_db), with the same records,
seed and tones, four model runs two at a time. The chopped runs take chop_ripple = 1.16 mV, three
sigma of the unchopped input offset (0.386 mV over 30 samples at tt in the CI run of ac00f0c),
because the ripple is the amplifier's own offset swapped, and chop_offset = 60 uV, three sigma of
the chopped offset budget of 20 uV. In place of the flicker parameter they take the chopped flicker
(chop_flicker_uv below), which the bench prints with the ripple and residual that it used.
`python3 -m rufsdm.model figures --params P --amplifier A --out D` gives the same figures from the
parameter file and amplifier density of an earlier run, without block runs. The modulator bench's
chopped run at tt takes its ripple and residual from the chopped offset bench at its corner, run as
a block run chopped and with CHOP held low: the ripple is that of the chopped run, and the residual
is the chopped offset less the unchopped one, since the block fits already hold the latter.

The noise bench's post-processing also prints chop_flicker_uv, an estimate of the in-band flicker
with the first amplifier chopped at 128 kHz. The amplifier's input-referred density, less its
white floor as for flicker_uv, is shifted by each odd harmonic k of the chopping frequency with the
square wave's weight 8/(k pi)^2, split evenly over the two sidebands. It is then integrated from
1 Hz to 1 kHz and referred as flicker_uv is. The harmonics run as far as the density reaches
(10 GHz), and the fold fails if the harmonics beyond it would carry more than 0.1 % of a white
density. The chopper is taken as an ideal square wave on the frozen amplifier's .noise density, so
the estimate holds no switch noise, no residual offset and no change of the amplifier's operating
point with the chopper position.

The modulator bench compares the model with its transistor run in two ways. The agreement rows
compare bitstream means over one window, cycles 21 to 200 of the transistor run, which
rufsdm/window.py defines for both time lines: the decision that the transistors use in phase 2 of
cycle n is taken on v2 at the end of cycle n - 1, and the model's bitstream entry k (from 0) is the
decision used in its update k + 2, so the model's window is its entries 19 to 198. A mean over 180
cycles is set by the input-to-reference charge ratio and by where v1 ends, so it also holds for a
model whose loop coefficients, comparator offset or hysteresis are wrong. The state rows
(states_v1, states_v2 and states_flip, at every corner) therefore start the model, without noise,
from the transistor run's state at the end of cycle 20 (v1 and v2 held in the phase 1 that
follows, and the decision used in cycle 21) on the same DC input. v1 and v2 are compared at the end
of every phase 2 and in the phase 1 after it, up to the first decision that differs. There the
model starts again from the transistor state, up to 40 times in 180 cycles. The bench prints the
largest v1 and v2 differences, the cycles to the first differing decision (states_cycles), the
number of differing decisions, and for each of them how far the transistor's v2 lay on the far
side of the model's comparator threshold (states_flip_mv). The bars were set from the model's
stated accuracy before the first run, with the reasoning beside the rows in signoff/rufsdm.toml:
250 uV on v1, 5 mV on v2 and 1 mV at a differing decision. The tests in tests/test_states.py run
2000-cycle trajectories that the model itself makes: the unchanged model passes all three bars,
and a2 10 % high or low, or a 5 mV comparator offset, fails one. A chopped reference trajectory
holds the chopper position of each cycle, and each restart of the model then gives it the position
that the next swap gives. The bench also fits a2 and b2 to
the transistor run's own second-integrator steps (loop_a2, loop_b2) and prints how far the block
fit's b2 lies from the loop's (loop_b2_error).

`make model` runs the model bench at one corner and then `python3 -m rufsdm.sweep` on the bench's
parameter file. Its level sweep runs from -100 to 0 dBFS over 2^17 cycles a level at the bench's
tone and seed, and records SNDR, both swings with the kick, and clips. The overload level is the
highest level up to which the SNDR stays within 3 dB of its best at the lower levels; the datasheet
marks it on the curve and gives the dynamic range against it as well as against full scale. The
stability limit is the highest level from -6 to 0 dBFS, in 0.5 dB steps, up to which all nine runs
of a level (seeds 7, 11 and 13, each with tones near 50, 250 and 900 Hz, 2^17 cycles) are bounded:
no clips, and both integrators' swings with the kick within their clipping levels. The runs go
through three workers, a failed run fails the command, and the sweep writes both figures to
build/model/levels.txt, the tables to sweep.csv and stability.csv.

## Results

The figures below come from `.ci/run` on a clean clone of commit ac00f0c with an empty HOME. It ran
`make check`: the layout, then `signoff run signoff/core.toml` (SIGNOFF PASS, DRC, LVS and the
five rows on the extracted first integrator), then `signoff run signoff/rufsdm.toml` (SIGNOFF
PASS, 46 of 46 rows met, the three planted faults caught) with the Python tests beside it (206
passed). The
schematic lines of the first table are from `signoff sim signoff/rufsdm.toml ota_ac int1_loop
noise --schematic` on commit e0e02e5, where the drawn cells carry no wire loads and the joint
between them had no wire-load estimate yet; they were not run again. Noise figures are estimates from .noise and kT/C, because ngspice's devices
are silent in transient. Each figure is marked with what was simulated: the extracted first
integrator, schematics, the model or the logic. These tables were not regenerated since. The
datasheet (doc/datasheet.md) holds every row of the later clean-clone CI run of 7c16064, with the
chopped first stage and its schematic choppers, and `make model` at tt on the same commit.

### First integrator

| Row | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| OTA DC gain at VCMO (dB) | >= 50 | extracted | 64.0 | 65.0 | 61.0 | 62.7 |
| | | schematic | 64.6 | 65.4 | 61.5 | 63.6 |
| OTA gain at +-0.3 V differential output (dB) | >= 50 | extracted | 63.7 | 64.9 | 60.8 | 62.5 |
| | | schematic | 64.4 | 65.3 | 61.4 | 63.4 |
| Phase margin (deg) | >= 60 | extracted | 72.4 | 75.6 | 73.6 | 72.1 |
| | | schematic | 74.5 | 79.1 | 76.4 | 73.9 |
| Common-mode margin (deg) | >= 45 | extracted | 90.6 | 90.5 | 90.6 | 91.3 |
| | | schematic | 90.6 | 90.5 | 90.6 | 91.3 |
| Input-referred thermal noise, 0 to 1 kHz (uV, estimate) | <= 20 | extracted | 15.2 | 14.7 | 16.6 | 17.1 |
| | | schematic | 15.2 | 14.8 | 16.7 | 17.1 |
| Input-referred flicker noise, 1 Hz to 1 kHz (uV, estimate) | reported | extracted | 7.7 | 7.2 | 8.8 | 8.2 |
| | | schematic | 7.7 | 7.1 | 8.8 | 8.2 |

In signoff/core.toml the benches load the first integrator with the second one's sampling branch
as the kit devices that it presents (bench/next_sampling.inc: its gates, Cs2 and the top-plate
switches), so that no undrawn cell stands in a bench of the drawn core. The same include serves
signoff/rufsdm.toml. The planted layout fault `ci_top_via_open` (the top-plate vias of Ci1 left
out) was caught by LVS in the same run.

### Modulator and blocks

The ota and switchcap1 are extracted in these runs, and bias, clockgen, comparator and switchcap2
are schematics.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Second-integrator phase margin (deg) | >= 60 | 74.0 | 73.7 | 74.2 | 74.3 |
| Second-integrator common-mode margin (deg) | >= 45 | 90.5 | 90.4 | 90.5 | 91.4 |
| Bias current, dead, inverted and ramp starts (uA) | 0.4 to 2.5 | 1.02 | 0.72 | 1.09 | 1.48 |
| Common-mode error after 20 cycles, low-rail start (mV) | <= 20 | 10.5 | 13.7 | 8.2 | 8.7 |
| Common-mode error after 20 cycles, high-rail start (mV) | <= 20 | 16.7 | 14.2 | 14.1 | 18.6 |
| Common mode at release from the rail, worst start (mV) | <= 50 | 21.4 | 17.9 | 16.9 | 25.3 |
| Bitstream mean at +0.2 V, cycles 21 to 200 | 0.38 to 0.42 | 0.400 | 0.389 | 0.389 | 0.389 |
| Model's mean, same input and cycles | | 0.389 | 0.400 | 0.400 | 0.389 |
| Model against transistors, mean error | <= 0.025 | 0.011 | 0.011 | 0.011 | 0.000 |
| Bitstream mean at -0.35 V, transistors and model | | -0.700, -0.700 | | | |
| Model against transistors at -0.35 V, mean error | <= 0.025 at tt | 0.000 | | | |
| Model from the state at cycle 20, largest v1 difference (uV) | <= 250 | 56.9 | 31.6 | 100.6 | 175.7 |
| The same, largest v2 difference (mV) | <= 5 | 1.53 | 0.98 | 1.89 | 2.80 |
| The same, transistors' v2 beyond the model's threshold at a differing decision (mV) | <= 1 | 0 | 0 | 0 | 0.07 |
| The same, cycles to the first differing decision, of 180 | | 146 | 160 | 176 | 52 |
| The same at -0.35 V: v1 (uV), v2 (mV), cycles | | 178.2, 1.96, 97 | | | |
| Block fit's b2 against the loop's own, on the bare steps (%) | | +0.009 | +0.007 | +0.012 | +0.009 |
| Power of analog blocks and clock generator (uW) | <= 170 at tt | 31.0 | 20.1 | 28.9 | 49.4 |
| Transistor run time, 200 cycles (s), with nine other jobs or more | | 1057 | 1057 | 1026 | 1064 |
| Transient timepoints, 200 cycles | | 187,711 | 186,116 | 181,362 | 184,547 |

The project's own rows (frozen operating points within 20 mV of VCMO, clock non-overlap and early
lead, comparator decisions, bias supply) were met at every corner in the same run. The high-rail
start of cmfb_start at ff_hot is the tightest binding figure, 18.6 mV against 20 mV, and the
state rows hold with most room at ff_hot, where v1 came within 175.7 uV of its 250 uV bar. At tt
the modulator bench runs -0.35 V beside +0.2 V (1051 s, 181,880 timepoints). One operating
point of int1_loop at ss_cold, the one that drives the CMFB control node for a loop that the
figures do not use, converged only through ngspice's transient fallback, and signoff notes it.

### Model

The model bench runs its block runs at each corner on the extracted first integrator and the
other cells' schematics, writes the parameters, and runs the model over 2^18 cycles with a 250 Hz
tone at -6 dBFS and again at -60 dBFS for the dynamic range.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR at -6 dBFS, 1 kHz band (dB) | >= 76 | 79.0 | 79.4 | 78.5 | 78.5 |
| SFDR (dB) | >= 85 | 93.1 | 91.3 | 93.1 | 92.2 |
| Dynamic range (dB) | >= 82 | 85.5 | 85.6 | 84.7 | 84.8 |
| First integrator's clipping level, differential (V) | | 0.845 | 0.763 | 0.680 | 0.848 |
| First integrator's largest output in phase 2 with the kick, -6 dBFS (V) | | 0.363 | 0.370 | 0.369 | 0.357 |
| Headroom of the first integrator to its clipping level (V) | >= 0 | 0.482 | 0.393 | 0.311 | 0.491 |
| Headroom of the second integrator to its clipping level (V) | >= 0 | 0.738 | 0.657 | 0.574 | 0.741 |
| First integrator's kick at phase 2, times its step | | 1.87 | 1.96 | 1.91 | 1.73 |
| First integrator's slew rate (V/us) | | 1.03 | 0.75 | 1.02 | 1.52 |
| First integrator within 1 % of its step (ns, of a 1.92 us phase) | | 426 | 646 | 467 | 279 |
| First integrator's step at the end of phase 2 (uV), constant and per decision | | 25.3, 45.3 | 21.1, 30.4 | 21.0, 33.2 | 30.3, 62.8 |
| The same, per volt of input (uV/V) | | -66.2 | -54.5 | -60.1 | -73.1 |
| Comparator's flip-point shift between a -1 and a +1 decision (mV) | | 1.13 | 0.63 | 0.63 | 1.13 |
| Sampling path's gain error (%) | | -0.30 | -0.28 | -0.32 | -0.35 |
| Sampling path's HD2 at -6 dBFS (dBc) | | below -115 | below -100 | below -117 | below -112 |
| Sampling path's HD3 at -6 dBFS (dBc) | | -115 | below -104 | below -122 | below -116 |

The SNDR is 2.5 to 3.4 dB over the limit at every corner. At tt the first integrator's 15.2 uV of
thermal and 7.7 uV of flicker noise against the 177 mV rms tone allow 80.3 dB, and the ideal
loop's quantisation noise 84.6 dB (tests/test_spectrum.py), which together give 79.0 dB.

The static transfer of the sampling path resolves only c3 at tt (4.8 standard errors). Every other
coefficient stands at less than three standard errors, so its harmonic is given as the bound that
the coefficient plus three standard errors sets. The SFDR stays set by the one-bit loop's own third
harmonic (93.5 dB with ideal parameters). The model tests show that a transfer with
c3 = 0.064 /V^2 or c2 = 0.008 /V takes the SFDR to 60 dB, so a distorting input path would show in
the row.

`make model` at tt on commit ac00f0c (1226 s on a machine shared with other runs, 968 s of it the
sweep) swept the level from -100 to 0 dBFS (2^17 cycles a level). SNDR peaks at 80.7 dB at
-4 dBFS and falls to 77.9 dB at -2 dBFS, 71.7 dB at -1 dBFS and 48.1 dB at 0 dBFS, where the
second integrator reaches its clipping level (8972 clips; the first swings to 0.457 V of its
0.845 V). The overload level is -2 dBFS, so the dynamic range against it is 83.5 dB at tt, against
85.5 dB against full scale. In the same run all nine stability runs were bounded at every level
from -6 to -0.5 dBFS, so the stability limit is -0.5 dBFS. At -0.5 dBFS the largest swings were
0.433 V of 0.845 V and 0.459 V of 0.844 V and the SNDR 65.6 to 81.5 dB. At 0 dBFS no run was
bounded, the second integrator reached its clipping level in each, and the nine runs clipped 62637
times.

### Chopped mode on the model

The chopped SNDR and dynamic range are model runs on the parameters of each corner's block runs,
with the amplifier's flicker folded about fs/2 and its odd harmonics, a 1.16 mV ripple and a 60 uV
residual (three sigma of the unchopped input offset and of the chopped offset's bar). Their figures
are in the table of the chopped first stage below. The folded density is flat over the band (2.4e-17
V^2/Hz at tt in the runs of ac00f0c). It comes mostly from the flicker excess near 128 kHz, which
depends on where the white floor is taken (200 kHz at tt). A pure 1/f extrapolation of the excess at
1 kHz would give 0.24 uV at tt.

### Decimator

The Icarus rows are from the decim bench and the flow rows from the decim_flow bench, both in the
same CI run. Neither depends on a corner.

| Figure | Limit | Value |
|---|---|---|
| Words unlike the direct convolution with the 382 taps, of 136 (48 at 0.2 V DC, 64 of a 300 Hz tone, 8 each of all ones, all zeros and alternating bits) | 0 | 0 |
| Words after each release unlike the convolution of the bits since it, of 18 (10 after power-up, 8 after a reset in operation) | 0 | 0 |
| Unknown outputs after a reset in operation | 0 | 0 |
| Worst setup slack, slow and fast libraries, 5 % derate (ns) | >= 0 | 1752.3 |
| Worst hold slack, slow and fast libraries, 5 % derate (ns) | >= 0 | 0.160 |
| Route violations | 0 | 0 |
| Cells and cell area | | 1479 cells, 21,860 um2 |

The five settled words of each driven segment must also be exactly 2^21, 0 and 2^20. The 12 words
whose taps span two segments are checked against the convolution like the rest.

The planted logic fault sinc3_comb_short makes the third comb's delay register load the first
comb's output instead of the second's. The bench catches it with 134 failing words.

### Offset

The input-referred offset is untrimmed and reported. It is the first integrator's drift per cycle
over 30 fixed-seed mismatch samples at tt (bench offset, integrator1 with clockgen and bias,
REFP equal to REFN), in the same CI run.

| Figure | Mean | Sigma | Range |
|---|---|---|---|
| Modulator input offset (mV) | -0.17 | 0.39 | -1.34 to 0.45 |
| Comparator offset at VCMO (mV) | 5.4 | 20.1 | -38.3 to 42.4 |

The comparator also remembers its last decision by about 0.56 mV (a flip point of -0.56 mV after a
-1 decision and +0.56 mV after a +1, printed as `comparator_offset.hysteresis_mv`). The model
takes the flip point and the memory from the comparator's run without mismatch at each corner.
Referred to the modulator's input they are divided by the gain of the two integrators.

### Chopped first stage

These rows are the project's own, in signoff/rufsdm.toml, from `.ci/run` on a clean clone of commit
7c16064 with an empty HOME. The chopper cells are schematics, the ota and switchcap1 extracted, and
the model rows are the model's. Flicker is an estimate from .noise. Every unchopped row of the
same run held (the tables above are from the run of ac00f0c and were not regenerated).

| Row | Bar | Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| chop_resolution (uV) | 20 uV recovered within 5 uV | chop_resolution, no mismatch | 0.11 (19.89 seen) | 0.20 (19.80) | 0.24 (19.76) | 0.15 (19.85) |
| chop_ripple (mV) | at most 1.2 | chop_resolution | 0.0029 | 0.0001 | 0.0001 | 0.0105 |
| chop_offset (uV, one sigma of 30) | at most 20 | chop_offset, mismatch at tt | 17.2 | | | |
| chop_flicker (uV) | at most 1 | noise, folded about fs/2 (estimate) | 0.157 | 0.144 | 0.138 | 0.152 |
| chop_loop (deg) | at least 60 | int1_loop, choppers crossed | 69.9 | 66.7 | 69.3 | 71.0 |
| chop_output_resistance (kohm) | at most 10 | chopper_ron | 0.78 | 9.31 | 2.31 | 0.29 |
| chop_phase_overlaps | 0 | clockgen_tr | 0 | 0 | 0 | 0 |
| chop_swap_delay (ns) | at least 150 | clockgen_tr, PHI2E falling to the swap | 245 | 328 | 314 | 203 |
| chop_input_lead (ns) | at least 0.1 | clockgen_tr, input chopper open before the output chopper moves | 0.26 | 0.32 | 0.38 | 0.23 |
| chop_input_lag (ns) | at least 0.1 | clockgen_tr, output chopper settled before the input chopper closes | 0.40 | 0.55 | 0.62 | 0.33 |
| chop_mode_swing (V) | at most 0.7 | chop_mode, CHOP raised with v1 at 0.33 V | 0.339 | 0.341 | 0.339 | 0.338 |
| chop_mode_settling (cycles) | at most 4 | chop_mode | 2 | 1 | 2 | 2 |
| chop_sndr (dB, model) | at least 78 at tt | model, chopped, -6 dBFS | 79.50 | 79.45 | 79.10 | 79.04 |
| chop_dynamic_range (dB, model) | printed | model, chopped | 85.78 | 85.95 | 85.43 | 85.27 |
| chop_modulator, chop_modulator_iterations, chop_agreement, chop_states_v1, chop_states_v2, chop_states_flip | see signoff/rufsdm.toml | modulator, chopped run at tt | not measured | | | |

The chopped transistor run of the modulator bench stopped itself after 3600 s in that CI run, where
the unchopped runs beside it took 2636 to 2723 s, so its six rows got no value and stand on
signoff/pending. The same deck, run by hand on the committed circuit with a lighter load beside it,
ran to its end in 2746 s: bitstream mean 0.400 at +0.2 V, the choppers swapping every cycle, and
1,220,892 transient iterations against 635,900 for the unchopped run, 1.92 times, above the bar of
1.3. The bench's comparisons applied by hand to that run gave a model agreement of 0.011 (bar
0.025), but state differences of 1922 uV on v1 and 12.2 mV on v2 (bars 250 uV and 5 mV), so the
chopped model does not yet follow the transistors cycle by cycle (design note: chopped modulator
run). The planted fault chop_output_step, the output chopper a
cycle out of step with the input chopper, gave 1050 to 1283 mV of ripple at the four corners in
the same CI run, against the bar of 1.2 mV.

The chopped offset is charge left on the summing nodes by the input chopper and by switchcap1's
virtual-ground switches, in about equal parts (design note: input chopper timing). The input
chopper's phases are nested about the output chopper's, because an input switch that opened while
the output chopper swapped kept a charge set by its threshold. Before that the same bench gave
39.5 uV over 29 samples by hand.

### Crossings

The block benches were also run at six crossings outside the locked corners (ff at 1.08 V and
85 C, ss at 1.32 V and -20 C, and transistors against passives), outside CI, by `make crossings`.
Every row was met; doc/crossings.rst has the table and the run.

### Layout

| Cell | Area (um2) | Worst LU.b tie distance (um) |
|---|---|---|
| switchcap1 | 29,773 | 7.0 |
| ota | 19,108 | 11.6 |

The tie distances and the spacing beside wide metal are printed by `python3 -m rufsdm.layout_rules`
in `make layout`; the kit's DRC deck is the gate. The pictures were written by
`layout/pictures.py` (`make layout-pictures`) from the GDS that layout/draw.py draws. The two
cells are placed apart and the wiring between them is not drawn. Its load is estimated in
circuit/integrator1.sp.

![switchcap1](doc/layout_switchcap1.png)

![ota](doc/layout_ota.png)

### Run time

The whole `.ci/run` of 7c16064 took 4769 s on 8 cores, over the aim of 30 minutes, and stands on
signoff/pending (ci_time). The layout and signoff/core.toml took 72 s, the rufsdm rows 3741 s and
its four planted faults 956 s, with the Python tests beside the rows. The rows are bound by the
modulator bench's tt job. Its two unchopped runs took 2636 and 2690 s beside the other benches
(1714 and 1674 s in the run of ae6fcbd, 1026 to 1064 s in that of ac00f0c), and the other three
corners' runs 2647 to 2723 s. The tt run at +0.2 V took 636,035 transient iterations and 187,545
timepoints, about as many as before, so the longer runs come from a heavier load. The tt run at
-0.35 V took 616,105 iterations and 182,187 timepoints, and the +0.2 V runs at ss_cold, ss_hot and
ff_hot 632,455, 611,765 and 637,838 iterations with 187,870, 181,988 and 184,576 timepoints. The chopped run
takes about twice the unchopped run's iterations and stopped itself at 3600 s. The gain and
settling block runs and the common-mode start-up bench take the merged cells (design note: run
time of the block runs). Each line of the CI log carries its seconds from the start.

The bench reaches its per-run time in three ways, each stated in bench/modulator.sp and
rufsdm/modulator.py: the extracted amplifier's parallel fingers are merged into one instance each
before the run (95 transistors become about 38), the charge floor of the step control (chgtol)
goes from 10 to 30 fC, and the output grid holds every phase end. The input pins carry 0.4 pF
each, the kit's analog pad cell and a bond pad, which models the pin and costs no time. Where the
timepoints went, the trials that failed, and the comparisons with the reference deck (at tt, +0.2
and -0.35 V, with the merge alone, and at ss_hot and ff_hot) are in the design note on the
modulator deck's run time. None of them gave a differing decision in 200, and v1 stayed within
86.3 uV at every phase end.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on `signoff/pending`) |
| ngspice 45 | every bench |
| IHP SG13G2 under `$PDK_ROOT` | models, cap_cmim, rppd and standard cells |
| KLayout 0.30 and its Python module | the layout script, the pictures and the rule measurements |
| Python 3 with pytest, numpy and matplotlib | measurement code and its tests, the spectrum, the datasheet's curves |
| Icarus Verilog 13 | the real-number model, the decimator testbench and its reset test |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the decimator's place and route on sg13g2_stdcell |

## Use

    make sim        # every bench at tt; CORNER=ss VDD=1.08 TEMP=85 picks a corner and overrides it
    make layout     # draws ota and switchcap1, measures two kit rules, runs signoff/core.toml
    make check      # make layout, then the Python tests beside signoff run signoff/rufsdm.toml
    make model      # block runs and the model at tt, then the level sweep, overload level and stability limit
    make deck-compare  # the modulator bench's deck against its reference at tt, 200 cycles; LEVEL=-0.35, MERGE_ALONE=1 (not in CI)
    make decim      # the decimator testbench and reset test in Icarus, then its OpenROAD flow
    make datasheet  # doc/datasheet.md and its curves from the last sign-off and model runs
    make crossings  # the block benches at six crossings outside the locked corners (not in CI)

`make budget CS=1p` prints the noise, swing and settling budget, and `make test` runs the Python
tests alone. `.ci/run` installs what it needs, runs `make check` and fails unless the verdict of
each configuration is SIGNOFF PASS or SIGNOFF OPEN. The benches are plain ngspice decks in
`bench/`; signoff supplies the models, the corner and the cells. The frozen-phase benches set the
CMFB control node and the virtual grounds through 10 Gohm bench resistors to the levels of a
clocked run in the same deck, and print how far the frozen output common mode lies from VCMO.
cmfb_start and the offset bench start from .ic values with uic and solve no operating point.

| Folder | Content |
|---|---|
| circuit | the cells and wiring levels |
| model | the real-number SystemVerilog model and its testbench |
| rtl | the sinc3 decimator |
| flow | the decimator's OpenROAD configuration, constraints and hooks |
| bench | the benches, their shared includes and the decimator's testbenches |
| layout | the klayout.db script that draws the first integrator, and the picture script |
| rufsdm | Python measurement code (noise integration, modulator run and deck comparison, netlist merging, block runs, model runs, spectrum, decimator benches and flow, datasheet, budget, layout rules, crossings) |
| tests | Python tests, and planted faults in tests/faults |
| signoff | the configurations, the locked limits and the open items |
| doc | the datasheet, the design review, the crossings, the layout pictures and the notes on design failures |
