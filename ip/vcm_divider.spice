* Common-mode divider
.subckt vcm_divider VREFP VREFN VCM VSS

* Split the references with two equal rppd strings
* Make each string 25 kOhm, so that VCM returns the charge of every top plate that starts away from it within the two cycles of RESET
* The reference current of 12 uA comes from the bench references, which the power limit excludes
* Draw each string as two 24.5 um segments, interleaved with the other string's, so that VCM is a ratio of matched segments
XRTOPA VREFP top_middle VSS rppd w=0.5u l=24.5u b=0
XRBOTTOMA VCM bottom_middle VSS rppd w=0.5u l=24.5u b=0
XRBOTTOMB bottom_middle VREFN VSS rppd w=0.5u l=24.5u b=0
XRTOPB top_middle VCM VSS rppd w=0.5u l=24.5u b=0

* Decouple against the switched top plates
* Make three units of 18 um by 24.7 um, 2 pF in all, as tall as the strings beside them
XCDEC1 VCM VSS cap_cmim w=18u l=24.7u
XCDEC2 VCM VSS cap_cmim w=18u l=24.7u
XCDEC3 VCM VSS cap_cmim w=18u l=24.7u
.ends vcm_divider
