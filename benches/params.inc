* Wire load on every local net
* The slice is signed off with every wire load doubled (local nets and routes alike); a run
* that sets wire in its header replaces this value.
.param wire=2
.param cwire='0.15f*wire*cscale'
