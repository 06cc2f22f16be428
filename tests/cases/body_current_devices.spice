* access devices of a row16 cell alone at tt 27 C, body at VBB, for the body_current test
.lib sky130.lib.spice tt
.temp 27

vbody body 0 0.5
vgate gate 0 1.8
vhigh high 0 1.8
vcollector collector 0 1.8

* the device on the Q side, both diffusions at ground, and the device on the
* QB side with its storage diffusion at VDD, each on its own body source
vlow_body low_body 0 0.5
vhigh_body high_body 0 0.5
xlow 0 gate 0 low_body sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
xhigh 0 gate high high_body sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* one NPN of a grounded diffusion
xnpn collector body 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=0.1197

.control
set num_threads=1
op
let low = -i(vlow_body)
let high = -i(vhigh_body)
let npn = -i(vbody)
echo device_row $&low $&high $&npn
.endc
.end
