* Ketfe channel
.subckt ketfe IN HIT VTH VINJREF INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 STROBE TEST_EN
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE0 RANGE1 IBPRE IBAMP IBDISC IBTRIM IBINJ VDDA VSSA VDDD VSSD

* FRONT END
xpre IN PRE IBPRE VDDA VSSA preamp
xboo PRE BOO IBAMP NBIAS VDDA VSSA booster
xsha BOO SHA NBIAS VDDA VSSA RANGE0 RANGE1 VDDD VSSD shaper

* DISCRIMINATOR
xdisc SHA VTH HIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBDISC IBTRIM VDDA VSSA VDDD VSSD disc

* CALIBRATION
xinj IN VINJREF INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 STROBE TEST_EN IBINJ VDDA VSSA injector
.ends ketfe
