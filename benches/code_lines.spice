* Shaping-time code and mode from the tcode and tsel parameters, through the logic's output resistance
Vc3 tcode3_source 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
Vc2 tcode2_source 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
Vc1 tcode1_source 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vc0 tcode0_source 0 {vdd*(tcode-2*floor(tcode/2))}
Rc3 tcode3_source tcode3 1k
Rc2 tcode2_source tcode2 1k
Rc1 tcode1_source tcode1 1k
Rc0 tcode0_source tcode0 1k
Vts tsel_source 0 {vdd*tsel}
Rts tsel_source tsel_q 1k
