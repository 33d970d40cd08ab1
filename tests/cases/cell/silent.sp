energy bench that runs but prints no cycle line
vnw vnw 0 3.3
r1 vnw 0 1k
.control
echo "bench nokit_cell inputs 1 vdd 3.3 dis 3.3 cycles 17"
op
.endc
.end
