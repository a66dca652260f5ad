* Ketfe discriminator
.subckt disc IN VTH HIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBDISC IBTRIM VDDA VSSA VDDD VSSD
xpair IN VTH OUTN OUTP IBDISC VSSA disc_pair
xstage OUTN OUTP IBDISC HIT VDDA VSSA VDDD VSSD disc_stage
xtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTN OUTP IBTRIM VSSA VDDD VSSD trimdac
.ends disc
