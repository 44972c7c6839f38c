* Time-step pacer: holds ngspice's step near 1 ns while EN is high, nothing else
* The kit flip-flops lose count when one time step spans a stage switching in the timer, so
* the whole-circuit testbenches need short steps while the timer runs and long ones after.
* Two bench RC nodes driven in quadrature from EN keep the truncation-error control busy
* at a steady rate only while EN is high. They read EN and load nothing of the macro.
.subckt step_pacer EN period=12n
bsine 0 sine i = 1m*v(EN)/vdd*(2 + sin(2*pi*time/period))
bcosine 0 cosine i = 1m*v(EN)/vdd*(2 + cos(2*pi*time/period))
rsine sine 0 1k
rcosine cosine 0 1k
csine sine 0 1p
ccosine cosine 0 1p
.ends step_pacer
