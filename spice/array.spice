* Bitcell array, 16 x 16

* One row of sixteen cells
.subckt array_row BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL VDD VSS
xc0 BL0 BLB0 WL VDD VSS bitcell
xc1 BL1 BLB1 WL VDD VSS bitcell
xc2 BL2 BLB2 WL VDD VSS bitcell
xc3 BL3 BLB3 WL VDD VSS bitcell
xc4 BL4 BLB4 WL VDD VSS bitcell
xc5 BL5 BLB5 WL VDD VSS bitcell
xc6 BL6 BLB6 WL VDD VSS bitcell
xc7 BL7 BLB7 WL VDD VSS bitcell
xc8 BL8 BLB8 WL VDD VSS bitcell
xc9 BL9 BLB9 WL VDD VSS bitcell
xc10 BL10 BLB10 WL VDD VSS bitcell
xc11 BL11 BLB11 WL VDD VSS bitcell
xc12 BL12 BLB12 WL VDD VSS bitcell
xc13 BL13 BLB13 WL VDD VSS bitcell
xc14 BL14 BLB14 WL VDD VSS bitcell
xc15 BL15 BLB15 WL VDD VSS bitcell

* Wordline wire, 16 cells of 4.35 um at 0.15 fF/um
cwl WL VSS 10.4f
.ends array_row

.subckt array
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 
+ VDD VSS

* Rows, row 0 next to the column periphery
xr0
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL0 VDD VSS array_row
xr1
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL1 VDD VSS array_row
xr2
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL2 VDD VSS array_row
xr3
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL3 VDD VSS array_row
xr4
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL4 VDD VSS array_row
xr5
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL5 VDD VSS array_row
xr6
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL6 VDD VSS array_row
xr7
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL7 VDD VSS array_row
xr8
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL8 VDD VSS array_row
xr9
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL9 VDD VSS array_row
xr10
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL10 VDD VSS array_row
xr11
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL11 VDD VSS array_row
xr12
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL12 VDD VSS array_row
xr13
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL13 VDD VSS array_row
xr14
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL14 VDD VSS array_row
xr15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 
+ WL15 VDD VSS array_row

* Bitline wire, 16 cells of 1.46 um at 0.15 fF/um
cbl0 BL0 VSS 3.5f
cblb0 BLB0 VSS 3.5f
cbl1 BL1 VSS 3.5f
cblb1 BLB1 VSS 3.5f
cbl2 BL2 VSS 3.5f
cblb2 BLB2 VSS 3.5f
cbl3 BL3 VSS 3.5f
cblb3 BLB3 VSS 3.5f
cbl4 BL4 VSS 3.5f
cblb4 BLB4 VSS 3.5f
cbl5 BL5 VSS 3.5f
cblb5 BLB5 VSS 3.5f
cbl6 BL6 VSS 3.5f
cblb6 BLB6 VSS 3.5f
cbl7 BL7 VSS 3.5f
cblb7 BLB7 VSS 3.5f
cbl8 BL8 VSS 3.5f
cblb8 BLB8 VSS 3.5f
cbl9 BL9 VSS 3.5f
cblb9 BLB9 VSS 3.5f
cbl10 BL10 VSS 3.5f
cblb10 BLB10 VSS 3.5f
cbl11 BL11 VSS 3.5f
cblb11 BLB11 VSS 3.5f
cbl12 BL12 VSS 3.5f
cblb12 BLB12 VSS 3.5f
cbl13 BL13 VSS 3.5f
cblb13 BLB13 VSS 3.5f
cbl14 BL14 VSS 3.5f
cblb14 BLB14 VSS 3.5f
cbl15 BL15 VSS 3.5f
cblb15 BLB15 VSS 3.5f
.ends array
