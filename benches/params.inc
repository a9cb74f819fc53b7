* Wire load on every local net
.param wire=1
.param cwire='0.15f*wire*cscale'
