* Node sets that lead the operating point into the state after wake-up
* The wake latch is set, the timer is parked and the sequencer is ready with its count
* cleared (sync 11, count 0, BGOOD 1). A node set only seeds the first iterations, so the
* operating point is still a true DC solution of the whole macro with PD low. Each flip-flop
* is set through its slave latch (a_1108_47# high and a_1283_21# low for Q high), under the
* instance names that synthesis gives the sequencer's registers today; a bench that starts
* awake fails when BGOOD is not high at its start, so a renamed register shows at once.
.nodeset v(xdut.xanalog.xbias.awake)={vdd} v(xdut.xanalog.xbias.asleep)=0
.nodeset v(xdut.xanalog.xtimer.enl)=0 v(xdut.xanalog.xtimer.enlb)={vdd}

* sync[0], sync[1] and ready (BGOOD)
.nodeset v(xdut.xsequencer.x_36_.a_1108_47#)={vdd} v(xdut.xsequencer.x_36_.a_1283_21#)=0
.nodeset v(xdut.xsequencer.x_37_.a_1108_47#)={vdd} v(xdut.xsequencer.x_37_.a_1283_21#)=0
.nodeset v(xdut.xsequencer.x_38_.a_1108_47#)={vdd} v(xdut.xsequencer.x_38_.a_1283_21#)=0

* count[0] to count[4]
.nodeset v(xdut.xsequencer.x_39_.a_1108_47#)=0 v(xdut.xsequencer.x_39_.a_1283_21#)={vdd}
.nodeset v(xdut.xsequencer.x_40_.a_1108_47#)=0 v(xdut.xsequencer.x_40_.a_1283_21#)={vdd}
.nodeset v(xdut.xsequencer.x_41_.a_1108_47#)=0 v(xdut.xsequencer.x_41_.a_1283_21#)={vdd}
.nodeset v(xdut.xsequencer.x_42_.a_1108_47#)=0 v(xdut.xsequencer.x_42_.a_1283_21#)={vdd}
.nodeset v(xdut.xsequencer.x_43_.a_1108_47#)=0 v(xdut.xsequencer.x_43_.a_1283_21#)={vdd}
