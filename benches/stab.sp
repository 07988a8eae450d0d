* ABAT stab bench (architecture: Measurement definitions, stab; DR1, DR10, DR14)
* abat_ota and abat_fb joined as in abat, with the load, and a Tian double-injection probe on
* each side between the stage-2 drain o2 and the output net out (the only ideal elements
* between blocks: they measure, and keep the DC loop closed). Antiphase injection gives the
* differential loop, in-phase the common-mode loop. For each, a voltage-injection and a
* current-injection ac run combine as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) (the general feedback
* theorem of Middlebrook, in Tian's two-run form), T positive at low frequency for negative
* feedback. Prints pm_dm_deg, ugf_dm_mhz, gm_dm_db (gain margin), pm_cm_deg, ugf_cm_mhz.
.include surroundings.sp
.include cells.inc
vsp sp 0 0.9
vsn sn 0 0.9
xota xp xn o2p o2n outp outn vocm iref trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss abat_ota
xfb inp inn outp outn xp xn avss abat_fb
xwxp xp avss cparasitic c=10f
xwxn xn avss cparasitic c=10f
* probes: v(out) = v(o2) + vpr; ipr injects into out
vprp outp o2p dc 0 ac 0
vprn outn o2n dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0
.control
* one thread a run, as in signoff's start-up file, so that a plain ngspice run of this deck
* does not spread the device models over threads (more CPU time for the same figures)
set num_threads=1
save v(o2p) v(o2n) v(outp) v(outn) i(vprp) i(vprn)
* differential loop: antiphase
alter vprp ac=1
alter vprn ac=-1
ac dec 20 1k 1g
let vx = (v(o2p) - v(o2n)) / 2
let vy = (v(outp) - v(outn)) / 2
let tv = -vx / vy
alter vprp ac=0
alter vprn ac=0
alter iprp ac=1
alter iprn ac=-1
ac dec 20 1k 1g
let ip = (i(vprp) - i(vprn)) / 2
let ti = ip / (1 - ip)
let tdm = 1 / (1 / (1 + ac1.tv) + 1 / (1 + ti)) - 1
let tdmm = mag(tdm)
let tdmp = 180 / pi * cph(tdm)
meas ac ugf_dm when tdmm=1 fall=1
meas ac ph_dm find tdmp when tdmm=1 fall=1
meas ac f180_dm when tdmp=-180 cross=1
meas ac gmag_dm find tdmm at=f180_dm
let pm_dm_deg = 180 + ph_dm
let ugf_dm_mhz = ugf_dm / 1e6
let gm_dm_db = -db(gmag_dm)
print pm_dm_deg ugf_dm_mhz gm_dm_db
wrdata stab_dm.txt tdmm tdmp
* common-mode loop: in phase
alter iprp ac=0
alter iprn ac=0
alter vprp ac=1
alter vprn ac=1
ac dec 20 1k 1g
let vx = (v(o2p) + v(o2n)) / 2
let vy = (v(outp) + v(outn)) / 2
let tv = -vx / vy
alter vprp ac=0
alter vprn ac=0
alter iprp ac=1
alter iprn ac=1
ac dec 20 1k 1g
let ip = (i(vprp) + i(vprn)) / 2
let ti = ip / (1 - ip)
let tcm = 1 / (1 / (1 + ac3.tv) + 1 / (1 + ti)) - 1
let tcmm = mag(tcm)
let tcmp = 180 / pi * cph(tcm)
meas ac ugf_cm when tcmm=1 fall=1
meas ac ph_cm find tcmp when tcmm=1 fall=1
let pm_cm_deg = 180 + ph_cm
let ugf_cm_mhz = ugf_cm / 1e6
print pm_cm_deg ugf_cm_mhz
wrdata stab_cm.txt tcmm tcmp
.endc
.end
