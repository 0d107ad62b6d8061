* kagtac SAR ADC: two bottom-plate sampled DAC arrays and the comparator

.subckt sar_adc vdda vssa vddd vssd vref vcm inp inn top topb trk trkb
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 clkc cmp

* P array, hi takes a bottom plate to vref
xdacp vdda vssa vref vcm inp topp top topb trk trkb
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 dac_array

* N array, hi and lo swapped
xdacn vdda vssa vref vcm inn topn top topb trk trkb
+ lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 dac_array

* Comparator. topn goes to the positive input because the P top plate falls
* as the P input rises, so decision is high when the input is above the trial.
xcmp vdda vssa topn topp clkc decision decisionb comparator
xbuf cmp decision vddd vssd sg13g2_buf_1

* Reference decoupling, 9.6 pF. It holds the dip of the first trial (about
* 0.3 pC from both arrays) near 6 mV, and with 10 ohm at the pin vref is back
* within a microvolt long before the comparison half a cycle later.
xcref vref vssa cap_cmim w=40e-6 l=40e-6 m=4

* wire loads: top plates to the comparator, control buses over both arrays
xwtopp topp vssa cparasitic c=30f
xwtopn topn vssa cparasitic c=30f
xwdec decision vssa cparasitic c=3f
xwdecb decisionb vssa cparasitic c=3f
xwcmp cmp vssa cparasitic c=5f
xwclk clkc vssa cparasitic c=20f
xwvref vref vssa cparasitic c=20f
xwvcm vcm vssa cparasitic c=20f
xwtop top vssa cparasitic c=20f
xwtopb topb vssa cparasitic c=20f
xwtrk trk vssa cparasitic c=20f
xwtrkb trkb vssa cparasitic c=20f
xwhi9 hi9 vssa cparasitic c=20f
xwhi8 hi8 vssa cparasitic c=20f
xwhi7 hi7 vssa cparasitic c=20f
xwhi6 hi6 vssa cparasitic c=20f
xwhi5 hi5 vssa cparasitic c=20f
xwhi4 hi4 vssa cparasitic c=20f
xwhi3 hi3 vssa cparasitic c=20f
xwhi2 hi2 vssa cparasitic c=20f
xwhi1 hi1 vssa cparasitic c=20f
xwhi0 hi0 vssa cparasitic c=20f
xwlo9 lo9 vssa cparasitic c=20f
xwlo8 lo8 vssa cparasitic c=20f
xwlo7 lo7 vssa cparasitic c=20f
xwlo6 lo6 vssa cparasitic c=20f
xwlo5 lo5 vssa cparasitic c=20f
xwlo4 lo4 vssa cparasitic c=20f
xwlo3 lo3 vssa cparasitic c=20f
xwlo2 lo2 vssa cparasitic c=20f
xwlo1 lo1 vssa cparasitic c=20f
xwlo0 lo0 vssa cparasitic c=20f

.ends sar_adc
