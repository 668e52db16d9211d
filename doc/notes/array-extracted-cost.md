# The extracted array is too slow for every bench

With the drawn array's layout key in the whole circuit's configuration, the
fullscale bench at tt (53 ns, 21 LO cycles) had used 11 CPU-minutes without
finishing, where the schematic takes about 4. Every finger and driver slice of
the drawn array is its own device in the extracted netlist, while the schematic
gives each one instance with a multiplier, and device evaluation is most of a
transient's time (the simulator-rate record). At about 0.55 CPU-minute per LO
cycle, the 24 leakage runs and three twotone runs alone would take some 460
CPU-minutes, past both the CPU and the wall-time budget of CI. The make stress
run on the extracted array also ran out of memory when it saved every node.

The benches of the whole circuit therefore keep the schematic with estimated
wire loads. The drawn array is judged in its own configuration by DRC, LVS and
the array_leakage row, which runs the leakage deck on the extracted array at
the three corners. Moving every row onto the extracted array stays listed
until the extracted netlist runs at the schematic's rate, for example with
equal parallel devices merged before simulation.

## Since then

Parallel fingers are now merged into the schematic's form before simulation
(`make merged`, design note on the merged extraction). On the first drawn
array the leakage bench at tt took 6.2 CPU-minutes merged against 12.0
unmerged, 0.36 against 0.71 CPU-minute per LO cycle, with the same carrier
within 0.04 dB, and the drawn array's own row runs on the merged netlist.
Moving the whole circuit's benches onto it is still listed in
`signoff/pending`.
