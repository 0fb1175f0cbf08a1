* The comparator's SR latch and the latch in halim_lsdn leave the operating
* point without a unique solution. A 10 TOhm shunt on every node lets it
* converge; at 100 TOhm the inl and noise decks at ff_hot found no operating
* point. ngspice also puts the shunt on the inner node of every cap_cmim, so a
* net of many MIM units carries one per unit: at 1 TOhm the 95 units on the
* trim DAC's series node drained it by 0.3 mV per us, and at 10 TOhm by 0.03 mV
* per us. The droop deck, which holds for 1 ms, leaves the shunt out.
.option rshunt=1e13
