* lna_switch: the switched rail vddsw for every collector
* sw_n from lna_bias gates the header: at vdd the rail is off and pulled
* down, at gnd it follows vdd.
.subckt lna_switch vdd vddsw sw_n gnd
* header: hv PMOS, 8 mm; <= 50 mV drop at 17 mA with VSG = 1.35 V;
* its ~25 pF of gate, slewed by lna_bias, sets the rail's soft start
XMH  vddsw sw_n vdd vdd sg13_hv_pmos w=8000u l=0.45u ng=400
* rail pulldown: holds vddsw at gnd while sw_n is high (off and early wake)
XMPD vddsw sw_n gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2
* rail decap 20 pF: RF ground for RC1, RL2 and Q3's collector
XCR  vddsw gnd cap_cmim w=115u l=115u
.ends lna_switch
