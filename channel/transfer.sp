channel transfer for the plot
* ==============================================================================
* transfer.sp  insertion loss and NEXT transfer of the channel alone
* ==============================================================================
.include $ROOT/channel/backplane.sp

* victim driven from the far end
vvicp vicp 0 dc 0 ac 0.5
vvicn vicn 0 dc 0 ac -0.5
rvicp vicp vinp 50
rvicn vicn vinn 50
xvic vinp vinn voutp voutn vaggp vaggn channel
rvicload voutp voutn 100
rvicaggp vaggp 0 50
rvicaggn vaggn 0 50

* aggressor driven at the connector, victim terminated at both ends
vaggp aggp 0 dc 0 ac 0.5
vaggn aggn 0 dc 0 ac -0.5
raggp aggp ainp 50
raggn aggn ainn 50
xagg xinp xinn xoutp xoutn ainp ainn channel
raggfarp xinp 0 50
raggfarn xinn 0 50
raggload xoutp xoutn 100

.control
set num_threads=1
ac lin 801 0 20e9
let s21 = (v(voutp) - v(voutn)) / 0.5
let next = (v(xoutp) - v(xoutn)) / 0.5
wrdata s21.txt s21
wrdata next.txt next
.endc
.end
