* ============================================================================
* mdac.sp: one flip-around 1.5-bit MDAC stage
* ============================================================================

.include ota.sp
.include mdac_caps.sp
.include mdac_switches.sp

.subckt mdac VDDA VDDD VSS INP INN OUTP OUTN REFP REFN VCM IBIAS CSEL1 CSEL0
+ CMS CMA TOP OSH CFT CFI CFO INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND

* amplifier
* OUTP rises with the OTA's INP, so the P-side summing node, which Cf ties
* to OUTP, goes to INN.
xota VDDA VSS sumn sump OUTP OUTN VCM vcmi IBIAS CSEL1 CSEL0 CMS CMA OSH ota

* capacitor arrays
xcaps VSS sump sumn ftp ftn fbp fbn bap bbp bcp bdp ban bbn bcn bdn mdac_caps

* switches
xsw VDDD VSS INP INN OUTP OUTN sump sumn vcmi ftp ftn fbp fbn
+ bap bbp bcp bdp ban bbn bcn bdn REFP REFN TOP CFT CFI CFO
+ INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND mdac_switches

* ----------------------------------------------------------------------------
* Estimated wire loads (until the stage is drawn)
* ----------------------------------------------------------------------------

* OTA input to the array, and the output bus around the array
cwsump sump VSS 15f
cwsumn sumn VSS 15f
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f
cwvcmi vcmi VSS 20f

.ends mdac
