margin_side.inc on the levels and trip points of one test case

.control
set num_threads=1
setplot const

* read the side that the check wrote into the run folder
.include values.inc

* take its margin and print it
.include margin_side.inc
echo "side_margin = $&side_margin"

* end here, because a deck without a circuit otherwise exits with status 1
quit 0
.endc

.end
