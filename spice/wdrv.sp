.subckt wdrv wd we dl dlb vdd vss
* input inverters
xiwep web we vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xiwen web we vss vss sg13_lv_nmos w=0.40u l=0.13u
xiwdp wdb wd vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xiwdn wdb wd vss vss sg13_lv_nmos w=0.40u l=0.13u

* pull-down enables, nl for a 0 and nr for a 1
xnlp1 nl web nls vdd sg13_lv_pmos w=1.20u l=0.13u    ; two-high stack driving the 1.2 um pull-down gate
xnlp2 nls wd vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xnln1 nl web vss vss sg13_lv_nmos w=0.40u l=0.13u
xnln2 nl wd vss vss sg13_lv_nmos w=0.40u l=0.13u
xnrp1 nr web nrs vdd sg13_lv_pmos w=1.20u l=0.13u
xnrp2 nrs wdb vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xnrn1 nr web vss vss sg13_lv_nmos w=0.40u l=0.13u
xnrn2 nr wdb vss vss sg13_lv_nmos w=0.40u l=0.13u

* data-line pull-downs
xpdl dl nl vss vss sg13_lv_nmos w=1.20u l=0.13u    ; twice the mux pass gate, flips the cell within 0.5 ns at sf, 1.08 V, -40 C
xpdlb dlb nr vss vss sg13_lv_nmos w=1.20u l=0.13u
.ends
