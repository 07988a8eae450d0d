* ABAT bench surroundings: everything around the buffer that the architecture's measurement
* definitions fix (Measurement definitions: "All benches"), without the buffer itself.
* fixture.sp adds the buffer; the stab deck builds it from abat_ota and abat_fb with its
* probes. The including deck drives the balun source nodes sp and sn and may change the
* trim code bits b0..b6 (alterparam) and vdd.
*
* Nets: sp sn (source side), inp inn (buffer pins), outp outn (buffer pins),
*       lp ln (load capacitor nodes: the ADC's sampling caps), vocm, iref, avdd, avss.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 ramp=0 pd0=0 pd1=0 tpd=1

* Supply follows the corner's vdd; supply current is the current into avdd. With ramp=1
* (the startup bench) it rises from 0 to vdd over the first 10 us.
vavdd avdd 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
vavss avss 0 0

* Inputs: the balun's outputs through 100 ohm of rppd each (w 2u, l 0.5u: 99.6 ohm at tt).
xrsp sp inp avss rppd w=2u l=0.5u
xrsn sn inn avss rppd w=2u l=0.5u

* Load: the converter's sampling network, 200 ohm rsil (w 1u, l 28u) and 2 pF cap_cmim
* (36.5 um square at 1.5 fF/um2) per side.
xrlp outp lp avss rsil w=1u l=28u
xrln outn ln avss rsil w=1u l=28u
xclp lp avss cap_cmim w=36.5u l=36.5u
xcln ln avss cap_cmim w=36.5u l=36.5u

* Output common-mode reference 0.6 V through 1 kohm of rppd (w 1u, l 3.6u).
vvocm vocm_src 0 0.6
xrvocm vocm_src vocm avss rppd w=1u l=3.6u

* Reference current: 10 uA into the iref pin from a source with 10 Mohm in parallel.
iiref 0 iref 10u
riref iref 0 10meg

* Trim pins: static levels at avss or avdd.
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
vtrim4 trim4 0 {b4*vdd}
vtrim5 trim5 0 {b5*vdd}
vtrim6 trim6 0 {b6*vdd}

* Power-down pin: at level pd0 (0: avss, active; 1: avdd, powered down) until tpd, then at
* pd1 after a 1 ns edge; both 0 unless a deck sets them (the powerdown and wake benches).
vpd pd 0 pwl(0 {pd0*vdd} {tpd} {pd0*vdd} {tpd+1e-9} {pd1*vdd})

