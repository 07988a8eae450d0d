* ABAT bench fixture: the bench surroundings and the buffer, abat, between them
* (architecture: Measurement definitions, "All benches"). Included by every deck but stab and
* by the tester's decks; the including deck drives the balun source nodes sp and sn and may
* change the trim code bits b0..b6 (alterparam) and vdd.
*
* Nets: sp sn (source side), inp inn (buffer pins), outp outn (buffer pins),
*       lp ln (load capacitor nodes: the ADC's sampling caps), vocm, iref, avdd, avss.
.include surroundings.sp
xdut inp inn outp outn vocm iref trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd avdd avss abat
