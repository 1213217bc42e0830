* Common-mode divider
.subckt vcm_divider VREFP VREFN VCM VSS

* Split the references with two equal rppd strings
* Make each string 25 kOhm, so that VCM returns the charge of every top plate that starts away from it within the two cycles of RESET
* The reference current of 12 uA comes from the bench references, which the power limit excludes
XRTOP VREFP VCM VSS rppd w=0.5u l=49u b=0
XRBOTTOM VCM VREFN VSS rppd w=0.5u l=49u b=0

* Decouple against the switched top plates
XCDEC VCM VSS cap_cmim w=36.5u l=36.5u

* Estimated wire and bottom-plate loads
XWVCM VCM VSS cparasitic c=20f
.ends vcm_divider
