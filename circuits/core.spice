* slice array, last stages and commutator

.subckt core g inp inn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 s s_b vdd vss
* units and their last stages
xlast0 q0 qb0 en0 enb0 vdd vss driver_last
xunit0 g x en0 enb0 vdd vss slice
xlast1 q1 qb1 en1 enb1 vdd vss driver_last
xunit1 g x en1 enb1 vdd vss slice
xlast2 q2 qb2 en2 enb2 vdd vss driver_last
xunit2 g x en2 enb2 vdd vss slice
xlast3 q3 qb3 en3 enb3 vdd vss driver_last
xunit3 g x en3 enb3 vdd vss slice
xlast4 q4 qb4 en4 enb4 vdd vss driver_last
xunit4 g x en4 enb4 vdd vss slice
xlast5 q5 qb5 en5 enb5 vdd vss driver_last
xunit5 g x en5 enb5 vdd vss slice
xlast6 q6 qb6 en6 enb6 vdd vss driver_last
xunit6 g x en6 enb6 vdd vss slice
xlast7 q7 qb7 en7 enb7 vdd vss driver_last
xunit7 g x en7 enb7 vdd vss slice
xlast8 q8 qb8 en8 enb8 vdd vss driver_last
xunit8 g x en8 enb8 vdd vss slice
xlast9 q9 qb9 en9 enb9 vdd vss driver_last
xunit9 g x en9 enb9 vdd vss slice
xlast10 q10 qb10 en10 enb10 vdd vss driver_last
xunit10 g x en10 enb10 vdd vss slice
xlast11 q11 qb11 en11 enb11 vdd vss driver_last
xunit11 g x en11 enb11 vdd vss slice
xlast12 q12 qb12 en12 enb12 vdd vss driver_last
xunit12 g x en12 enb12 vdd vss slice

* row-end dummies, off
xdummy0 vss vss vss vdd vdd vss slice
xdummy1 vss vss vss vdd vdd vss slice

* sign
xsignlast s s_b sp sn vdd vss driver_sign_last
xcommutator x inp inn sp sn vss commutator
.ends
