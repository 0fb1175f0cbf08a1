* The comparator's SR latch and the latch in halim_lsdn leave the operating
* point without a unique solution. A 1 TOhm shunt on every node lets it
* converge. It moves a 1 pF node by about 3 uV over a 3 us line, so the droop
* deck, which holds for 1 ms, must not include it. Its noise above 1 kHz on a
* 25 fF node is about 30 uV rms.
*
* ngspice also puts the shunt on the inner node of every cap_cmim, so the trim
* DAC's series node, with 95 units on it, drifts by 0.3 mV per us. The benches
* that read out at more than one time after the release (channel, gain,
* settle, trimstep, searchsettle) raise the shunt to 10 TOhm after this include.
.option rshunt=1e12
