* ------------------------------------------------------------------------------
* ring.spice  four-stage injection-locked differential ring
* ------------------------------------------------------------------------------
* Stage 1 takes stage 4 crossed, which gives the fifth inversion. The switch on
* stage 1 injects, and the switches on stages 2 to 4 are held off for symmetry.
* Wire loads are 5 fF per ring node to vss, estimated for a compact layout. They
* are removed once the ring is drawn and extracted.

.subckt ring vdd vss vctrl nbias inj b0 b1 b2 b3 b4 b5 s1p s1n s2p s2n s3p s3n s4p s4n

* stages
xstage1  vdd vss s4n s4p s1p s1n vctrl nbias  ring_stage
xstage2  vdd vss s1p s1n s2p s2n vctrl nbias  ring_stage
xstage3  vdd vss s2p s2n s3p s3n vctrl nbias  ring_stage
xstage4  vdd vss s3p s3n s4p s4n vctrl nbias  ring_stage

* band banks
xbank1   vdd vss s1p s1n b0 b1 b2 b3 b4 b5    band_bank
xbank2   vdd vss s2p s2n b0 b1 b2 b3 b4 b5    band_bank
xbank3   vdd vss s3p s3n b0 b1 b2 b3 b4 b5    band_bank
xbank4   vdd vss s4p s4n b0 b1 b2 b3 b4 b5    band_bank

* injection and dummy switches
xinject1 s1p s1n inj vss                      inj_switch
xinject2 s2p s2n vss vss                      inj_switch
xinject3 s3p s3n vss vss                      inj_switch
xinject4 s4p s4n vss vss                      inj_switch

* estimated wire loads
cwire1p  s1p vss 5f
cwire1n  s1n vss 5f
cwire2p  s2p vss 5f
cwire2n  s2n vss 5f
cwire3p  s3p vss 5f
cwire3n  s3n vss 5f
cwire4p  s4p vss 5f
cwire4n  s4n vss 5f

.ends ring
