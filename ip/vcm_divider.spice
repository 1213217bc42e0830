* Common-mode divider
.subckt vcm_divider VREFP VREFN VCM VSS

* Split the references with two equal rppd strings
* Make each string 100 kOhm, which keeps the reference current near 3 uA and the settling near 100 ns
XRTOP VREFP VCM VSS rppd w=0.5u l=196u b=0
XRBOTTOM VCM VREFN VSS rppd w=0.5u l=196u b=0

* Decouple against the switched top plates
XCDEC VCM VSS cap_cmim w=36.5u l=36.5u

* Estimated wire and bottom-plate loads
XWVCM VCM VSS cparasitic c=20f
.ends vcm_divider
