holdwell headroom testbench

* -----------------------------------------------------------------------------
* headroom.sp    Follower current-source margin at the top of the swing
* -----------------------------------------------------------------------------

* ---- method ----------------------------------------------------------------------
* The positive follower gate is held at the top of the input range plus the
* common-mode pedestal of the held top plates, the highest level the buffer
* sees in hold. The margin is Vds minus the saturation voltage of one current
* source finger, read from the model's operating point. The pedestal is the
* +137 mV of the tt pedestal run, which is above what the slow corners showed
* on the top plates before the mux, rounded up.

.include $ROOT/benches/blocks.inc

.param top      = 1.3
.param pedestal = 0.16

vdd     vdd   0 {vdd}
ibias   ibias 0 20u
vspeed  speed 0 {vdd}
vgp     gp    0 {top + pedestal}
vgn     gn    0 {1.6 - top + pedestal}

xbuffer gp gn voutp voutn 0 vdd ibias vdd 0 holdwell_buffer   $ equalise off
xbias   ibias speed vdd 0 holdwell_bias
xloadp  voutp 0 cap_cmim w=25.8u l=25.8u
xloadn  voutn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
op
let vds    = @n.xbuffer.xcsp1.nsg13_hv_pmos[vds]
let vdsat  = @n.xbuffer.xcsp1.nsg13_hv_pmos[vdss]
let margin = vds - vdsat
let output = v(voutp)
echo "output_top_v = $&output"
echo "vdsat_v = $&vdsat"
echo "headroom_v = $&margin"
.endc
.end
