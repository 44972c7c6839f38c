* Time-step pacer: short steps while the timer's clock buffer switches
* Workaround for the kit flip-flops, which lose count when one step spans the clock buffer's switching
* (flip-flop time-step note). RING is the ring node that drives the buffer. The quadrature nodes carry a
* constant offset so that their charge tolerance stays put and the step grows again once the window shuts.
.subckt step_pacer EN RING period=12n center={0.4*vdd} half=0.2 hold=15n

* window, opened at once and held
bwindow window 0 v = v(EN)/vdd*max(0, 1 - (v(RING)-center)*(v(RING)-center)/(half*half))
bhold 0 held i = 10m*max(v(window) - v(held), 0) + (v(window) - v(held))*1p/hold
chold held 0 1p

* quadrature nodes
bsine 0 sine i = 1m*(2 + v(held)*sin(2*pi*time/period))
bcosine 0 cosine i = 1m*(2 + v(held)*cos(2*pi*time/period))
rsine sine 0 1k
rcosine cosine 0 1k
csine sine 0 1p
ccosine cosine 0 1p
.ends step_pacer
