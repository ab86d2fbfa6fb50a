Oxide test deck
vvddh vddh 0 5.5
xdut in out vddh 0 cell
.control
* xignored is not an instance
tran 1n 1u
.endc
.end
