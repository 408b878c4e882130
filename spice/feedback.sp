.subckt feedback out fb ref vss

* unit 1.01k (325 ohm/sq body, 220 ohm head at w 1.41)
xr1 fb ref vss sky130_fd_pr__res_high_po w=1.41 l=3.18

* rf: 99 units in series, so the gain rests on matching alone
xrf1 out rf1 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf12 rf11 rf12 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf13 rf12 rf13 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf14 rf13 rf14 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf15 rf14 rf15 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf16 rf15 rf16 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf17 rf16 rf17 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf18 rf17 rf18 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf19 rf18 rf19 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf20 rf19 rf20 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf21 rf20 rf21 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf22 rf21 rf22 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf23 rf22 rf23 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf24 rf23 rf24 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf25 rf24 rf25 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf26 rf25 rf26 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf27 rf26 rf27 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf28 rf27 rf28 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf29 rf28 rf29 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf30 rf29 rf30 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf31 rf30 rf31 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf32 rf31 rf32 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf33 rf32 rf33 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf34 rf33 rf34 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf35 rf34 rf35 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf36 rf35 rf36 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf37 rf36 rf37 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf38 rf37 rf38 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf39 rf38 rf39 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf40 rf39 rf40 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf41 rf40 rf41 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf42 rf41 rf42 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf43 rf42 rf43 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf44 rf43 rf44 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf45 rf44 rf45 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf46 rf45 rf46 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf47 rf46 rf47 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf48 rf47 rf48 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf49 rf48 rf49 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf50 rf49 rf50 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf51 rf50 rf51 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf52 rf51 rf52 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf53 rf52 rf53 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf54 rf53 rf54 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf55 rf54 rf55 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf56 rf55 rf56 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf57 rf56 rf57 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf58 rf57 rf58 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf59 rf58 rf59 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf60 rf59 rf60 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf61 rf60 rf61 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf62 rf61 rf62 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf63 rf62 rf63 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf64 rf63 rf64 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf65 rf64 rf65 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf66 rf65 rf66 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf67 rf66 rf67 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf68 rf67 rf68 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf69 rf68 rf69 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf70 rf69 rf70 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf71 rf70 rf71 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf72 rf71 rf72 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf73 rf72 rf73 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf74 rf73 rf74 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf75 rf74 rf75 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf76 rf75 rf76 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf77 rf76 rf77 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf78 rf77 rf78 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf79 rf78 rf79 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf80 rf79 rf80 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf81 rf80 rf81 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf82 rf81 rf82 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf83 rf82 rf83 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf84 rf83 rf84 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf85 rf84 rf85 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf86 rf85 rf86 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf87 rf86 rf87 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf88 rf87 rf88 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf89 rf88 rf89 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf90 rf89 rf90 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf91 rf90 rf91 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf92 rf91 rf92 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf93 rf92 rf93 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf94 rf93 rf94 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf95 rf94 rf95 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf96 rf95 rf96 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf97 rf96 rf97 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf98 rf97 rf98 vss sky130_fd_pr__res_high_po w=1.41 l=3.18
xrf99 rf98 fb vss sky130_fd_pr__res_high_po w=1.41 l=3.18

.ends feedback
