* Wire-load scale: 1 for the estimated loads, 2 in the doubled-wire study
.param wscale=1
