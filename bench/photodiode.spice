* BENCH PHOTODIODE
* The dark current is an assumption of 5 fA at 27 C that doubles every 8 C (0.21 pA at
* 70 C), because no reference gives a measured dark current for this kit's photodiode.
* The junction takes cj, mj, pb, cjsw, mjsw and php from the kit's photodiode model
* (sky130_fd_pr__photodiode in the PDK's continuous diode models for ngspice) at their
* nominal scale: cj 78.544 uF/m2, mj 0.49, pb 0.5348 V, cjsw 816.64 pF/m, mjsw 0.20024,
* php 0.5348 V. That is 31.4 fF of area and 65.3 fF of sidewall at zero bias, and 82 fF
* at 0.4 V reverse.
* Shot noise 2q(iph + idark) comes from a resistor of 2kT/(qI) at 27 C, shorted by a
* 0 V source. Bshot copies its noise current across the junction and rescales it to the
* simulator temperature and the dark current there. Neither carries DC or transient
* current.
.subckt lumen_pd k a params: iph=0
xcurrent k a lumen_pd_current iph={iph}
Djunction a k lumen_pd_junction area=400p pj=80u
.model lumen_pd_junction d (is=1e-20 cjo=7.8544e-5 m=0.49 vj=0.5348 cjp=8.1664e-10 mjsw=0.20024 php=0.5348)
.ends lumen_pd

* PHOTOCURRENT, DARK CURRENT AND SHOT NOISE
.subckt lumen_pd_current k a params: iph=0
.param idark27=5f
.param ishot27={iph+idark27}
Iphoto k a {iph}
Bdark k a I = {idark27}*pwr(2, (temper-27)/8)
Rshot shot a {2*1.380649e-23*300.15/(1.602176634e-19*ishot27)}
Vshot shot a 0
Bshot k a I = i(Vshot)*sqrt(({iph}+{idark27}*pwr(2, (temper-27)/8))/{ishot27}*300.15/(temper+273.15))
.ends lumen_pd_current

* KIT PHOTODIODE
* The kit device gives the junction and its own leakage, about 58 fA at 27 C and 17 pA
* at 70 C in its model.
.subckt lumen_pd_kit k a params: iph=0
Iphoto k a {iph}
Xjunction a k sky130_fd_pr__photodiode area=400 perim=80
.ends lumen_pd_kit

* LINEARISED PHOTODIODE FOR .NOISE
* The junction as a fixed capacitor at reverse bias vr, from the same
* parameters. ngspice gives a diode the shot noise of its gmin current, which
* at the default gmin is a hundred times the dark current, so the noise bench
* uses this form.
.subckt lumen_pd_linear k a params: iph=0 vr=0.4
.param cjunction={400p*7.8544e-5/pwr(1+vr/0.5348, 0.49) + 80u*8.1664e-10/pwr(1+vr/0.5348, 0.20024)}
xcurrent k a lumen_pd_current iph={iph}
Cjunction k a {cjunction}
.ends lumen_pd_linear
