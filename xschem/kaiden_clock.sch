v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* kaiden_clock.sch  Quadrature clock PLL, analog top level
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -80 0 0 0.4 0.4 {}
T {Wire estimates} -20 1300 0 0 0.4 0.4 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -500 120 0 0 {name=p4 lab=band0}
C {ipin.sym} -500 160 0 0 {name=p5 lab=band1}
C {ipin.sym} -500 200 0 0 {name=p6 lab=band2}
C {ipin.sym} -500 240 0 0 {name=p7 lab=pump_en}
C {ipin.sym} -500 280 0 0 {name=p8 lab=park}
C {ipin.sym} -500 320 0 0 {name=p9 lab=trim0}
C {ipin.sym} -500 360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -500 400 0 0 {name=p11 lab=sel0}
C {ipin.sym} -500 440 0 0 {name=p12 lab=sel1}
C {ipin.sym} -500 480 0 0 {name=p13 lab=lor}
C {opin.sym} -500 520 0 0 {name=p14 lab=clk_i}
C {opin.sym} -500 560 0 0 {name=p15 lab=clk_q}
C {opin.sym} -500 600 0 0 {name=p16 lab=fb}
C {opin.sym} -500 640 0 0 {name=p17 lab=vctrl}
C {opin.sym} -500 680 0 0 {name=p18 lab=low}
C {opin.sym} -500 720 0 0 {name=p19 lab=high}
C {refbuf.sym} 0 0 0 0 {name=Xrefbuf}
C {lab_pin.sym} 40 -40 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 40 40 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=ref_buf}
C {pfd.sym} 500 0 0 0 {name=Xpfd}
C {lab_pin.sym} 540 -40 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 540 80 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=ref_buf}
C {lab_pin.sym} 400 20 0 0 {name=l8 lab=fb}
C {lab_pin.sym} 400 40 0 0 {name=l8a lab=pump_en}
C {lab_pin.sym} 600 0 0 1 {name=l9 lab=up}
C {lab_pin.sym} 600 20 0 1 {name=l10 lab=dn}
C {interp.sym} 1000 0 0 0 {name=Xinterp}
C {lab_pin.sym} 1040 -40 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1040 180 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 900 20 0 0 {name=l14 lab=up}
C {lab_pin.sym} 900 40 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=up0}
C {lab_pin.sym} 1100 20 0 1 {name=l17 lab=up1}
C {lab_pin.sym} 1100 40 0 1 {name=l18 lab=up2}
C {lab_pin.sym} 1100 60 0 1 {name=l19 lab=up3}
C {lab_pin.sym} 1100 80 0 1 {name=l20 lab=dn0}
C {lab_pin.sym} 1100 100 0 1 {name=l21 lab=dn1}
C {lab_pin.sym} 1100 120 0 1 {name=l22 lab=dn2}
C {lab_pin.sym} 1100 140 0 1 {name=l23 lab=dn3}
C {pump_trim.sym} 1000 300 0 0 {name=Xptrim}
C {lab_pin.sym} 1040 260 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1040 380 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 900 300 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 900 320 0 0 {name=l27 lab=trim0}
C {lab_pin.sym} 900 340 0 0 {name=l28 lab=trim1}
C {lab_pin.sym} 1100 300 0 1 {name=l29 lab=ntrim}
C {pump.sym} 1500 0 0 0 {name=Xpump}
C {lab_pin.sym} 1540 -40 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1540 260 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1400 0 0 0 {name=l32 lab=ntrim}
C {lab_pin.sym} 1400 20 0 0 {name=l33 lab=up0}
C {lab_pin.sym} 1400 40 0 0 {name=l34 lab=up1}
C {lab_pin.sym} 1400 60 0 0 {name=l35 lab=up2}
C {lab_pin.sym} 1400 80 0 0 {name=l36 lab=up3}
C {lab_pin.sym} 1400 100 0 0 {name=l37 lab=dn0}
C {lab_pin.sym} 1400 120 0 0 {name=l38 lab=dn1}
C {lab_pin.sym} 1400 140 0 0 {name=l39 lab=dn2}
C {lab_pin.sym} 1400 160 0 0 {name=l40 lab=dn3}
C {lab_pin.sym} 1400 180 0 0 {name=l41 lab=pump_en}
C {lab_pin.sym} 1400 200 0 0 {name=l42 lab=park}
C {lab_pin.sym} 1400 220 0 0 {name=l43 lab=vpark}
C {lab_pin.sym} 1600 0 0 1 {name=l44 lab=vctrl}
C {lpf.sym} 2000 0 0 0 {name=Xlpf}
C {lab_pin.sym} 2040 40 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 2100 0 0 1 {name=l47 lab=vtune}
C {vwin.sym} 2000 200 0 0 {name=Xvwin}
C {lab_pin.sym} 2040 160 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2040 260 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1900 200 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 1900 220 0 0 {name=l51 lab=vctrl}
C {lab_pin.sym} 2100 200 0 1 {name=l52 lab=low}
C {lab_pin.sym} 2100 220 0 1 {name=l53 lab=high}
C {bias.sym} 0 300 0 0 {name=Xbias}
C {lab_pin.sym} 40 260 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 40 380 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 100 300 0 1 {name=l56 lab=nbias}
C {lab_pin.sym} 100 320 0 1 {name=l57 lab=pbias}
C {lab_pin.sym} 100 340 0 1 {name=l58 lab=vpark}
C {vco_bias.sym} 0 600 0 0 {name=Xvbias}
C {lab_pin.sym} 40 560 0 1 {name=lvb1 lab=vdd}
C {lab_pin.sym} 40 680 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -100 600 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} -100 620 0 0 {name=lvb2 lab=park}
C {lab_pin.sym} 100 600 0 1 {name=lvb3 lab=tank_p}
C {lab_pin.sym} 100 620 0 1 {name=lvb4 lab=tank_n}
C {lab_pin.sym} 100 640 0 1 {name=l61 lab=nbias_vco}
C {vco.sym} 500 600 0 0 {name=Xvco}
C {lab_pin.sym} 540 560 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 540 720 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 400 600 0 0 {name=l64 lab=nbias_vco}
C {lab_pin.sym} 400 620 0 0 {name=l65 lab=vtune}
C {lab_pin.sym} 400 640 0 0 {name=l66 lab=band0}
C {lab_pin.sym} 400 660 0 0 {name=l67 lab=band1}
C {lab_pin.sym} 400 680 0 0 {name=l68 lab=band2}
C {lab_pin.sym} 600 600 0 1 {name=l69 lab=tank_p}
C {lab_pin.sym} 600 620 0 1 {name=l70 lab=tank_n}
C {coil.sym} 1000 600 0 0 {name=Xcoil}
C {lab_pin.sym} 1040 560 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1040 660 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 900 600 0 0 {name=l73 lab=tank_p}
C {lab_pin.sym} 900 620 0 0 {name=l74 lab=tank_n}
C {div2q.sym} 1500 600 0 0 {name=Xdiv2q}
C {lab_pin.sym} 1540 560 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1540 700 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1400 600 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} 1400 620 0 0 {name=l78 lab=tank_p}
C {lab_pin.sym} 1400 640 0 0 {name=l79 lab=tank_n}
C {lab_pin.sym} 1600 600 0 1 {name=l80 lab=i_p}
C {lab_pin.sym} 1600 620 0 1 {name=l81 lab=i_n}
C {lab_pin.sym} 1600 640 0 1 {name=l82 lab=q_p}
C {lab_pin.sym} 1600 660 0 1 {name=l83 lab=q_n}
C {cml_div2.sym} 2000 600 0 0 {name=Xdiv4}
C {lab_pin.sym} 2040 560 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 2040 680 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1900 600 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1900 620 0 0 {name=l87 lab=i_p}
C {lab_pin.sym} 1900 640 0 0 {name=l88 lab=i_n}
C {lab_pin.sym} 2100 600 0 1 {name=l89 lab=d4_p}
C {lab_pin.sym} 2100 620 0 1 {name=l90 lab=d4_n}
C {cml_load.sym} 2000 800 0 0 {name=Xqload}
C {lab_pin.sym} 2040 760 0 1 {name=lql1 lab=vdd}
C {lab_pin.sym} 2040 880 0 1 {name=lql2 lab=vss}
C {lab_pin.sym} 1900 800 0 0 {name=lql3 lab=nbias}
C {lab_pin.sym} 1900 820 0 0 {name=lql4 lab=q_p}
C {lab_pin.sym} 1900 840 0 0 {name=lql5 lab=q_n}
C {cml_div2.sym} 2500 600 0 0 {name=Xdiv8}
C {lab_pin.sym} 2540 560 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2540 680 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 2400 600 0 0 {name=l93 lab=nbias}
C {lab_pin.sym} 2400 620 0 0 {name=l94 lab=d4_p}
C {lab_pin.sym} 2400 640 0 0 {name=l95 lab=d4_n}
C {lab_pin.sym} 2600 600 0 1 {name=l96 lab=d8_p}
C {lab_pin.sym} 2600 620 0 1 {name=l97 lab=d8_n}
C {cml2cmos.sym} 3000 600 0 0 {name=Xconv_fb}
C {lab_pin.sym} 3040 560 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3040 680 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2900 600 0 0 {name=l100 lab=nbias}
C {lab_pin.sym} 2900 620 0 0 {name=l101 lab=d8_p}
C {lab_pin.sym} 2900 640 0 0 {name=l102 lab=d8_n}
C {lab_pin.sym} 3100 600 0 1 {name=l103 lab=d8}
C {tspc_div2.sym} 3500 600 0 0 {name=Xtspc}
C {lab_pin.sym} 3540 560 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 3540 640 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 3400 600 0 0 {name=l106 lab=d8}
C {lab_pin.sym} 3600 600 0 1 {name=l107 lab=fb}
C {cml2cmos.sym} 0 900 0 0 {name=Xconv_i}
C {lab_pin.sym} 40 860 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 40 980 0 1 {name=l109 lab=vss}
C {lab_pin.sym} -100 900 0 0 {name=l110 lab=nbias}
C {lab_pin.sym} -100 920 0 0 {name=l111 lab=i_p}
C {lab_pin.sym} -100 940 0 0 {name=l112 lab=i_n}
C {lab_pin.sym} 100 900 0 1 {name=l113 lab=clk_i_pll}
C {cml2cmos.sym} 0 1100 0 0 {name=Xconv_q}
C {lab_pin.sym} 40 1060 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 40 1180 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -100 1100 0 0 {name=l116 lab=nbias}
C {lab_pin.sym} -100 1120 0 0 {name=l117 lab=q_p}
C {lab_pin.sym} -100 1140 0 0 {name=l118 lab=q_n}
C {lab_pin.sym} 100 1100 0 1 {name=l119 lab=clk_q_pll}
C {outmux_enable.sym} 500 900 0 0 {name=Xmux_en}
C {lab_pin.sym} 540 860 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 540 1060 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 400 900 0 0 {name=l122 lab=clk_i_pll}
C {lab_pin.sym} 400 920 0 0 {name=l123 lab=clk_q_pll}
C {lab_pin.sym} 400 940 0 0 {name=l124 lab=ref_buf}
C {lab_pin.sym} 400 960 0 0 {name=l125 lab=sel0}
C {lab_pin.sym} 400 980 0 0 {name=l126 lab=sel1}
C {lab_pin.sym} 400 1000 0 0 {name=l127 lab=lor}
C {lab_pin.sym} 400 1020 0 0 {name=l128 lab=en_q}
C {lab_pin.sym} 600 900 0 1 {name=l129 lab=en_i_in}
C {lab_pin.sym} 600 920 0 1 {name=l130 lab=en_q_in}
C {lab_pin.sym} 600 940 0 1 {name=l131 lab=en_ref}
C {outmux.sym} 1000 900 0 0 {name=Xmux_i}
C {lab_pin.sym} 1040 860 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1040 1000 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 900 900 0 0 {name=l134 lab=clk_i_pll}
C {lab_pin.sym} 900 920 0 0 {name=l135 lab=ref_buf}
C {lab_pin.sym} 900 940 0 0 {name=l136 lab=en_i_in}
C {lab_pin.sym} 900 960 0 0 {name=l137 lab=en_ref}
C {lab_pin.sym} 1100 900 0 1 {name=l138 lab=en_i}
C {lab_pin.sym} 1100 920 0 1 {name=l139 lab=clk_i}
C {outmux.sym} 1500 900 0 0 {name=Xmux_q}
C {lab_pin.sym} 1540 860 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1540 1000 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1400 900 0 0 {name=l142 lab=clk_q_pll}
C {lab_pin.sym} 1400 920 0 0 {name=l143 lab=ref_buf}
C {lab_pin.sym} 1400 940 0 0 {name=l144 lab=en_q_in}
C {lab_pin.sym} 1400 960 0 0 {name=l145 lab=en_ref}
C {lab_pin.sym} 1600 900 0 1 {name=l146 lab=en_q}
C {lab_pin.sym} 1600 920 0 1 {name=l147 lab=clk_q}
C {capa.sym} 0 1400 0 0 {name=CWref value=20f}
C {lab_pin.sym} 0 1370 0 1 {name=l148 lab=ref_buf}
C {lab_pin.sym} 0 1430 0 1 {name=l149 lab=vss}
C {capa.sym} 160 1400 0 0 {name=CWfb value=10f}
C {lab_pin.sym} 160 1370 0 1 {name=l150 lab=fb}
C {lab_pin.sym} 160 1430 0 1 {name=l151 lab=vss}
C {capa.sym} 320 1400 0 0 {name=CWnb value=30f}
C {lab_pin.sym} 320 1370 0 1 {name=l152 lab=nbias}
C {lab_pin.sym} 320 1430 0 1 {name=l153 lab=vss}
C {capa.sym} 480 1400 0 0 {name=CWvp value=5f}
C {lab_pin.sym} 480 1370 0 1 {name=l154 lab=vpark}
C {lab_pin.sym} 480 1430 0 1 {name=l155 lab=vss}
C {capa.sym} 640 1400 0 0 {name=CWup value=4f}
C {lab_pin.sym} 640 1370 0 1 {name=l156 lab=up}
C {lab_pin.sym} 640 1430 0 1 {name=l157 lab=vss}
C {capa.sym} 800 1400 0 0 {name=CWdn value=4f}
C {lab_pin.sym} 800 1370 0 1 {name=l158 lab=dn}
C {lab_pin.sym} 800 1430 0 1 {name=l159 lab=vss}
C {capa.sym} 960 1400 0 0 {name=CWu0 value=3f}
C {lab_pin.sym} 960 1370 0 1 {name=l160 lab=up0}
C {lab_pin.sym} 960 1430 0 1 {name=l161 lab=vss}
C {capa.sym} 1120 1400 0 0 {name=CWu1 value=3f}
C {lab_pin.sym} 1120 1370 0 1 {name=l162 lab=up1}
C {lab_pin.sym} 1120 1430 0 1 {name=l163 lab=vss}
C {capa.sym} 1280 1400 0 0 {name=CWu2 value=3f}
C {lab_pin.sym} 1280 1370 0 1 {name=l164 lab=up2}
C {lab_pin.sym} 1280 1430 0 1 {name=l165 lab=vss}
C {capa.sym} 1440 1400 0 0 {name=CWu3 value=3f}
C {lab_pin.sym} 1440 1370 0 1 {name=l166 lab=up3}
C {lab_pin.sym} 1440 1430 0 1 {name=l167 lab=vss}
C {capa.sym} 1600 1400 0 0 {name=CWd0 value=3f}
C {lab_pin.sym} 1600 1370 0 1 {name=l168 lab=dn0}
C {lab_pin.sym} 1600 1430 0 1 {name=l169 lab=vss}
C {capa.sym} 1760 1400 0 0 {name=CWd1 value=3f}
C {lab_pin.sym} 1760 1370 0 1 {name=l170 lab=dn1}
C {lab_pin.sym} 1760 1430 0 1 {name=l171 lab=vss}
C {capa.sym} 1920 1400 0 0 {name=CWd2 value=3f}
C {lab_pin.sym} 1920 1370 0 1 {name=l172 lab=dn2}
C {lab_pin.sym} 1920 1430 0 1 {name=l173 lab=vss}
C {capa.sym} 2080 1400 0 0 {name=CWd3 value=3f}
C {lab_pin.sym} 2080 1370 0 1 {name=l174 lab=dn3}
C {lab_pin.sym} 2080 1430 0 1 {name=l175 lab=vss}
C {capa.sym} 0 1560 0 0 {name=CWvc value=10f}
C {lab_pin.sym} 0 1530 0 1 {name=l176 lab=vctrl}
C {lab_pin.sym} 0 1590 0 1 {name=l177 lab=vss}
C {capa.sym} 160 1560 0 0 {name=CWvt value=10f}
C {lab_pin.sym} 160 1530 0 1 {name=l178 lab=vtune}
C {lab_pin.sym} 160 1590 0 1 {name=l179 lab=vss}
C {capa.sym} 320 1560 0 0 {name=CWtp value=4f}
C {lab_pin.sym} 320 1530 0 1 {name=l180 lab=tank_p}
C {lab_pin.sym} 320 1590 0 1 {name=l181 lab=vss}
C {capa.sym} 480 1560 0 0 {name=CWtn value=4f}
C {lab_pin.sym} 480 1530 0 1 {name=l182 lab=tank_n}
C {lab_pin.sym} 480 1590 0 1 {name=l183 lab=vss}
C {capa.sym} 640 1560 0 0 {name=CWip value=8f}
C {lab_pin.sym} 640 1530 0 1 {name=l184 lab=i_p}
C {lab_pin.sym} 640 1590 0 1 {name=l185 lab=vss}
C {capa.sym} 800 1560 0 0 {name=CWin value=8f}
C {lab_pin.sym} 800 1530 0 1 {name=l186 lab=i_n}
C {lab_pin.sym} 800 1590 0 1 {name=l187 lab=vss}
C {capa.sym} 960 1560 0 0 {name=CWqp value=8f}
C {lab_pin.sym} 960 1530 0 1 {name=l188 lab=q_p}
C {lab_pin.sym} 960 1590 0 1 {name=l189 lab=vss}
C {capa.sym} 1120 1560 0 0 {name=CWqn value=8f}
C {lab_pin.sym} 1120 1530 0 1 {name=l190 lab=q_n}
C {lab_pin.sym} 1120 1590 0 1 {name=l191 lab=vss}
C {capa.sym} 1280 1560 0 0 {name=CW4p value=5f}
C {lab_pin.sym} 1280 1530 0 1 {name=l192 lab=d4_p}
C {lab_pin.sym} 1280 1590 0 1 {name=l193 lab=vss}
C {capa.sym} 1440 1560 0 0 {name=CW4n value=5f}
C {lab_pin.sym} 1440 1530 0 1 {name=l194 lab=d4_n}
C {lab_pin.sym} 1440 1590 0 1 {name=l195 lab=vss}
C {capa.sym} 1600 1560 0 0 {name=CW8p value=5f}
C {lab_pin.sym} 1600 1530 0 1 {name=l196 lab=d8_p}
C {lab_pin.sym} 1600 1590 0 1 {name=l197 lab=vss}
C {capa.sym} 1760 1560 0 0 {name=CW8n value=5f}
C {lab_pin.sym} 1760 1530 0 1 {name=l198 lab=d8_n}
C {lab_pin.sym} 1760 1590 0 1 {name=l199 lab=vss}
C {capa.sym} 1920 1560 0 0 {name=CW8 value=3f}
C {lab_pin.sym} 1920 1530 0 1 {name=l200 lab=d8}
C {lab_pin.sym} 1920 1590 0 1 {name=l201 lab=vss}
C {capa.sym} 2080 1560 0 0 {name=CWci value=5f}
C {lab_pin.sym} 2080 1530 0 1 {name=l202 lab=clk_i_pll}
C {lab_pin.sym} 2080 1590 0 1 {name=l203 lab=vss}
C {capa.sym} 2240 1560 0 0 {name=CWcq value=5f}
C {lab_pin.sym} 2240 1530 0 1 {name=l204 lab=clk_q_pll}
C {lab_pin.sym} 2240 1590 0 1 {name=l205 lab=vss}
