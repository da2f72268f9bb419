worse_state.inc on the two input states of one test case

.control
set num_threads=1

* read the two states that the check wrote into the run folder
.include states.inc

* pick and print the worse state
.include worse_state.inc
echo "swing_v = $&worse_swing"
echo "voh_v = $&worse_high"
echo "vol_v = $&worse_low"

* end here, because a deck without a circuit otherwise exits with status 1
quit 0
.endc

.end
