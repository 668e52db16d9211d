# Old INL bench stopped on time-step failures

The first INL bench was a transient. It held LO_IN high, pulsed it low once
per slot of four words after the logic had put the slot's code on the cells'
D, and read the differential output current at the end of each slot. Six of
ten mismatch samples at tt stopped with 'timestep too small' (1.25e-22 s),
each at a corner of the CLK ramp or inside an LO_IN pulse, and the full
256-code sweep stopped the same way at 88.7 ns. A 10 ps step limit with
two-word slots did not help. The INL bench now takes its codes as DC operating
points (design note on INL operating points), so it cannot meet this failure,
but the benches that run the LO with the logic in d_cosim can.

## Minimal deck

The failure needs the whole die, the logic in d_cosim, the LO pulses, KLU and
the mismatch draw of sample 10. Cut to 48 ns it still stops at exactly the
time of the full run (46.6049 ns, 44 to 51 s of CPU). To run it, take the
`run.sp` of any signoff run of this configuration at tt, keep its lines up to
and including `.include cells.spice`, set `.option seed=10 klu`, and append
the lines below. Run `ngspice -b` in that folder with SPICE_USERINIT_DIR set
to that configuration's `spice` folder, so the project root is on the source
path. The path to the compiled logic must be made absolute.

```
.include benches/harness.spice
.include benches/start_code128.spice
.model codes d_source(input_file="inl_codes.txt")
.model logic d_cosim(simulation="ivlng" sim_args=["build/logic/nahanni_logic.vvp"])

* LO_IN held high and pulsed low once per slot of four words
.param inl_lo_delay=1.784833747e-08 inl_slot=1.985111663e-08
vlo lo_src 0 pulse({vddl} 0 {inl_lo_delay} {t_edge} {t_edge} {t_lo/2 - t_edge} {inl_slot})
rlo lo_src LO_IN 50

vmeter_p vdd_src load_p 0
rload_p load_p OUTP 100
vmeter_n vdd_src load_n 0
rload_n load_n OUTN 100

.tran 20p 48n 0 100p

.control
set num_threads=1
run
.endc
.end
```

`inl_codes.txt` holds the first eleven words of the old code file (reset at
code 128, then codes 0 and 1 for four words each):

```
* time rst_n code[7] .. code[0]
0.000000e+00 0s 1s 0s 0s 0s 0s 0s 0s 0s
4.391390e-09 0s 1s 0s 0s 0s 0s 0s 0s 0s
9.354169e-09 1s 0s 0s 0s 0s 0s 0s 0s 0s
1.431695e-08 1s 0s 0s 0s 0s 0s 0s 0s 0s
1.927973e-08 1s 0s 0s 0s 0s 0s 0s 0s 0s
2.424251e-08 1s 0s 0s 0s 0s 0s 0s 0s 0s
2.920529e-08 1s 0s 0s 0s 0s 0s 0s 0s 1s
3.416806e-08 1s 0s 0s 0s 0s 0s 0s 0s 1s
3.913084e-08 1s 0s 0s 0s 0s 0s 0s 0s 1s
4.409362e-08 1s 0s 0s 0s 0s 0s 0s 0s 1s
4.905640e-08 1s 0s 0s 0s 0s 0s 0s 1s 0s
```

## What moves it

Each line below changes one thing in the 48 ns deck and was run once.

| Change | Result |
|---|---|
| none (as above) | stops at 46.6049 ns |
| Sparse in place of KLU | runs to 48 ns (94 s of CPU) |
| no mismatch (`MC_MM_SWITCH=0`) | runs to 48 ns |
| logic and code file replaced by sources that give D the same 80 ps edges | runs to 48 ns |
| LO_IN held at VDDL with no pulses | runs to 48 ns |
| pulse delay and period written as `17.84833747n` and `19.85111663n` | runs to 48 ns |

The last line is the telling one. Written as a literal, the pulse period is
one floating-point step (3.3e-24 s) away from the parameter, and that alone
makes the failure go away. So the failure is not a fault of the circuit at a
particular instant. It comes from the exact sequence of time steps that KLU,
the breakpoints of the sources and the logic's events produce together, which
is why it turns up in some mismatch samples and not in others. Switching to
Sparse or nudging a source time gets one run past it and fixes nothing, and
Sparse costs about twice the CPU time. A bench that meets it again should be
rerun once with Sparse to tell this failure from a real one. A lasting cure
for the transient benches is not known yet.

## The word-load check after the supply rework

With the reworked supply decoupling (design note on the supply decoupling),
the word-load check (`inl_load`, LO bursts with the LO held high between
them) stopped with Sparse as well, at 36.98 ns, with ngspice naming the
internal drain node of the VDDL damper's MOS decap. That is where the second
burst starts, on the LO_IN falling edge that a CLK rising edge shares. On the
array of the time (before the multiplexers were widened) a copy of the run
folder with gear ran through, so the bench took gear. On the widened array in
the CI run of commit bb232b8 gear stopped at the same instant, and the row was
not measured. Copies of that CI run folder at tt, each with one change:

| Copy | Result |
|---|---|
| Sparse, trap (before gear) | stopped at 36.98 ns, damper decap's drain, earlier array |
| Sparse, decap drain and source resistance taken out (nrd = nrs = 0), trap | stopped at 19.61 ns, data bridge, earlier array |
| Sparse, gear, as in the CI run | stopped at 36.98 ns, damper decap's drain |
| KLU, gear | stopped at 36.98 ns, LO_IN source |
| Sparse, gear, reltol 2e-3 | stopped at 36.98 ns, damper decap's drain |
| Sparse, gear, 5 ps step limit | stopped at 36.98 ns, LO driver node |
| Sparse, trap, 5 ps step limit | stopped at 36.98 ns, LO driver node |
| Sparse, gear, gmin 1e-10 | ran to the end, no code off the line, 9950 time points accepted and 2918 rejected, 20.8 CPU-minutes |

The bench then ran Sparse with gear and gmin at 1e-10. gmin puts 0.1 nA per
volt across each junction, and the check counts codes more than 18 uA off the
line. The failure is numerical and sits on the coincident edges, so a later
change of the array could bring it back, and did (next section).

## The cause: breakpoints a rounding error apart

The clocked keepers of the retiming flops (design note on flop A late on
slow silicon) brought the stop back: in the CI run of commit 05a1bd2 gear
with gmin 1e-10 stopped at 36.98 ns again, with a time step of 2.5e-23 s at
the damper decap's drain. The burst source is a PWL whose times are written
to seven digits, so its edge at 36.98015 ns lies within a femtosecond of the
CLK pulse edge that ngspice computes from the clock plan, and two breakpoints
that close force a step no solver can take. Every burst now starts 2 ps
behind the CLK edge it shares. A copy of that run folder with the late bursts
and the configured KLU and trapezoidal integration ran through with no code
off the line: 7842 time points accepted and 1903 rejected, 4.9 CPU-minutes
against 21 to 30 with gear. The bench therefore runs with the configuration's
options again.
