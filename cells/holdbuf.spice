* =============================================================================
* holdbuf.spice                 unity-gain buffer for vhold and vdump
* =============================================================================

.subckt holdbuf vbase vfb vhold pbias enb vdd vss  pull=4

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------
* 5 uA tail, a copy of the pbias diode
xtail   tail  pbias vdd   vdd  sg13_lv_pmos w=12u l=1u
* PMOS pair, since the inputs sit at 0.38 V; weak inversion at 2.5 uA
* for the most gm per current
xinp    out1  vbase tail  vdd  sg13_lv_pmos w=4u l=0.5u
xinn    mir   vfb   tail  vdd  sg13_lv_pmos w=4u l=0.5u
* mirror load, small to keep the first pole away from the gain node
xmird   mir   mir   vss   vss  sg13_lv_nmos w=1u l=0.5u
xmiro   out1  mir   vss   vss  sg13_lv_nmos w=1u l=0.5u
* holds the output device off in power-down; minimum size
xo1pk   out1  enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------
* Sinks the steered current, up to 100 uA in the fine range. 12u/0.5u stays
* in saturation at 100 uA with its drain at vbase.
xsinko  vhold out1  vss   vss  sg13_lv_nmos w=12u l=0.5u
* pull-up of pull fingers at 5 uA each, short so the pbias line stays light
xpull   vhold pbias vdd   vdd  sg13_lv_pmos w={6u*pull} l=0.5u ng={pull}

* -----------------------------------------------------------------------------
* Compensation
* -----------------------------------------------------------------------------
* 0.3 pF Miller capacitor with 5.4 kOhm in series, near 1/gm of the output
* device at its lowest current
xcc     out1  ccm   cap_cmim w=14.1u l=14.1u
xrz     ccm   vhold vss  rhigh w=0.5u l=2u
* 0.5 pF output capacitor, absorbs the steering steps
xcl     vhold vss   cap_cmim w=18.3u l=18.3u

.ends holdbuf
