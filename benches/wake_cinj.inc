* Mitpix wake: test capacitance of the awake channel

.control
set num_threads=1

* channel awake
alterparam asleep = 0
reset

* Test capacitance of the channel at this corner: the response at the
* comparator input to TP over that to a current into IN, at 100 kHz. The
* extracted test capacitor is larger than the kit's unit alone.
alter @VTP[acmag] = 1
alter @Icharge[acmag] = 0
ac lin 1 100k 100k
let from_tp = mag(v(xdut.sh2))
set from_tp = "$&from_tp"
alter @VTP[acmag] = 0
alter @Icharge[acmag] = 1
ac lin 1 100k 100k
let cinj_value = $from_tp/mag(v(xdut.sh2))/(2*pi*100k)
let cinj_ff = cinj_value*1e15
print cinj_ff
set cinj_value = "$&cinj_value"
alterparam cinj = $cinj_value
reset
.endc
