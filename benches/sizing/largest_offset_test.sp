largest_offset.inc on the offsets of one test case

.control
set num_threads=1
setplot const

* read the offsets that the check wrote into the run folder
.include values.inc

* pick the offset of largest magnitude and print it
.include largest_offset.inc
echo "offset_pick = $&offset_pick"

* end here, because a deck without a circuit otherwise exits with status 1
quit 0
.endc

.end
