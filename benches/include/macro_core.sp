* ----------------------------------------------------------------------------
* macro_core.sp
* Macro under test with its references and pins
* ----------------------------------------------------------------------------

* Included by the macro-level testbenches after their supply, clock, reset,
* mode and input sources. The deck defines the nodes avdd, dvdd, clk, sel,
* inp and inn, and includes the trim pins (trim_pins.sp, or
* trim_switch_pins.sp in the trim bench).

.include ../../circuits/sample_hold.sp
.include ../../circuits/residue_stage.sp
.include ../../circuits/ataxic_dither.sp

* ---------------------------------------------------------------- references
* Off-macro reference buffers: 20 Ohm with 20 pF of decoupling at the pins
vvrefp vrefp_source 0 0.85
vvrefn vrefn_source 0 0.35
vvcm   vcm_source   0 0.60
rvrefp vrefp_source vrefp 20
rvrefn vrefn_source vrefn 20
rvcm   vcm_source   vcm   20
cvrefp vrefp 0 20p
cvrefn vrefn 0 20p
cvcm   vcm   0 20p

* ---------------------------------------------------------------- bias current
iiref 0 iref 10u
riref iref 0 10meg

* ---------------------------------------------------------------- macro
xdut avdd dvdd 0 clk inp inn vrefp vrefn vcm iref trim0 trim1 trim2 trim3
+ sel dec_up dec_dn ataxic_dither

* Logic input pins and routing
cdec_up dec_up 0 10f
cdec_dn dec_dn 0 10f
