* two-segment test netlist for the segment capacitance reader
.subckt dac_core vdd xarray_seg0
Cw0 xarray_seg0 vdd 10f
Cw1 vss xarray_seg0 2.5e-15
Cw2 xarray_seg1 vdd 20f
Cw3 vss xarray_seg1 2.5e-15
Cw4 xarray_seg2 vdd 30f
Cw5 vss xarray_seg2 2.5e-15
Cw6 xarray_seg3 vdd 40f
Cw7 vss xarray_seg3 2.5e-15
Cw8 xarray_seg4 vdd 50f
Cw9 vss xarray_seg4 2.5e-15
Cw10 xarray_seg5 vdd 60f
Cw11 vss xarray_seg5 2.5e-15
Cw12 xarray_seg6 vdd 70f
Cw13 vss xarray_seg6 2.5e-15
Cw14 xarray_seg7 vdd 80f
Cw15 vss xarray_seg7 2.5e-15
Cw16 xarray_seg8 vdd 90f
Cw17 vss xarray_seg8 2.5e-15
Cw18 xarray_seg9 vdd 100f
Cw19 vss xarray_seg9 2.5e-15
Cw20 xarray_seg10 vdd 110f
Cw21 vss xarray_seg10 2.5e-15
Cw22 xarray_seg11 vdd 120f
Cw23 vss xarray_seg11 2.5e-15
Cw24 xarray_seg12 vdd 130f
Cw25 vss xarray_seg12 2.5e-15
Cw26 xarray_seg13 vdd 140f
Cw27 vss xarray_seg13 2.5e-15
Cw28 xarray_seg14 vdd 150f
Cw29 vss xarray_seg14 2.5e-15
Cw30 xarray_seg15 vdd 160f
Cw31 vss xarray_seg15 2.5e-15
Cw32 xarray_seg16 vdd 170f
Cw33 vss xarray_seg16 2.5e-15
Cw34 xarray_seg17 vdd 180f
Cw35 vss xarray_seg17 2.5e-15
Cw36 xarray_seg18 vdd 190f
Cw37 vss xarray_seg18 2.5e-15
Cw99 xarray_seg0 xarray_seg1 1e-15
Cw100 xarray_seg0 vbp 1.5f
Cw101 vbp xarray_seg3 0.5f
Cw102 vbc xarray_seg18 3f
Cw103 vbp vdd 100f
Cw104 vbc vbp 7f
.ends
