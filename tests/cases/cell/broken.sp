energy bench with an element that ngspice cannot read
vnw vnw 0 3.3
xdut vnw 0 nokit_cell
.control
tran 1n 10n
.endc
.end
