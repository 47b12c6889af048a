# SG13G2 rule values in um

namespace eval fk::rule {
    # 5.1 NWell
    variable NW_a   0.62   ;# NW.a  min NWell width
    variable NW_c   0.31   ;# NW.c  min NWell enclosure of P+Activ (thin oxide)
    variable NW_d   0.31   ;# NW.d  min NWell space to external N+Activ (thin oxide)
    variable NW_e   0.24   ;# NW.e  min NWell enclosure of an NWell tie
    variable NW_f   0.24   ;# NW.f  min NWell space to a substrate tie in P+Activ
    # 5.5 Activ
    variable Act_a  0.15   ;# Act.a min Activ width
    variable Act_b  0.21   ;# Act.b min Activ space or notch
    variable Act_c  0.23   ;# Act.c min Activ drain/source extension
    # 5.8 GatPoly
    variable Gat_a  0.13   ;# Gat.a1/Gat.a2 min GatPoly width (1.2 V NFET and PFET channel length)
    variable Gat_b  0.18   ;# Gat.b min GatPoly space or notch
    variable Gat_c  0.18   ;# Gat.c min GatPoly extension over Activ (end cap)
    variable Gat_d  0.07   ;# Gat.d min GatPoly space to Activ
    # 5.10 pSD
    variable pSD_j  0.30   ;# pSD.j min pSD space to NFET gate (thin oxide)
    variable pSD_i  0.30   ;# pSD.i min pSD enclosure of PFET gate (thin oxide)
    # 5.14 Cont
    variable Cnt_a  0.16   ;# Cnt.a min and max Cont width
    variable Cnt_b  0.18   ;# Cnt.b min Cont space
    variable Cnt_c  0.07   ;# Cnt.c min Activ enclosure of Cont
    variable Cnt_d  0.07   ;# Cnt.d min GatPoly enclosure of Cont
    variable Cnt_e  0.14   ;# Cnt.e min Cont on GatPoly space to Activ
    variable Cnt_f  0.11   ;# Cnt.f min Cont on Activ space to GatPoly
    # 5.16 Metal1
    variable M1_a   0.16   ;# M1.a  min Metal1 width
    variable M1_b   0.18   ;# M1.b  min Metal1 space or notch
    variable M1_c1  0.05   ;# M1.c1 min Metal1 endcap enclosure of Cont
    variable M1_d   0.09   ;# M1.d  min Metal1 area
    variable M1_e   0.22   ;# M1.e  min Metal1 space where one line is wider than 0.3 um
    # 5.17 Metal(n=2-5)
    variable Mn_a   0.20   ;# Mn.a  min Metal(n) width
    variable Mn_b   0.21   ;# Mn.b  min Metal(n) space or notch
    variable Mn_c   0.005  ;# Mn.c  min Metal(n) enclosure of Via(n-1)
    variable Mn_c1  0.05   ;# Mn.c1 min Metal(n) endcap enclosure of Via(n-1)
    variable Mn_d   0.144  ;# Mn.d  min Metal(n) area
    variable Mn_e   0.24   ;# Mn.e  min Metal(n) space where one line is wider than 0.39 um
    # 5.19 Via1
    variable V1_a   0.19   ;# V1.a  min and max Via1 width
    variable V1_b   0.22   ;# V1.b  min Via1 space
    variable V1_c   0.01   ;# V1.c  min Metal1 enclosure of Via1
    variable V1_c1  0.05   ;# V1.c1 min Metal1 endcap enclosure of Via1
    # 5.20 Via(n=2-4)
    variable V2_a   0.19   ;# V2.a  min and max Via2 width
    variable V2_b   0.22   ;# V2.b  min Via2 space
    variable V2_c   0.005  ;# V2.c  min Metal2 enclosure of Via2
    variable V2_c1  0.05   ;# V2.c1 min Metal2 endcap enclosure of Via2
    # 7.2 Latch-up Guidelines
    variable LU_b  20.0    ;# LU.b  max space from N+Activ in PWell to a substrate tie
    variable LU_d1  6.0    ;# LU.d1 max extension of a substrate tie's Activ beyond Cont

    # Least channel length (Gat.a1, Gat.a2)
    variable Lmin   0.13

    # Drawing grid
    variable grid   0.005

    # Region between gates (Cnt.f, Cont, Cnt.f)
    variable sd_in  [expr {$Cnt_f + $Cnt_a + $Cnt_f}]          ;# 0.38
    # Row end region, meets Act.c
    variable sd_end [expr {$Cnt_c + $Cnt_a + $Cnt_f}]          ;# 0.34
    # Least contacted finger (Cnt.c, Cont, Cnt.c)
    variable wf_min [expr {$Cnt_c + $Cnt_a + $Cnt_c}]          ;# 0.30
    # Poly head round a contact (Cnt.d)
    variable poly_head [expr {$Cnt_d + $Cnt_a + $Cnt_d}]       ;# 0.30
    # Magic's via1 area, cut plus Mn.c
    variable v1_area 0.20
    # Magic's via2 area, cut plus V2.c
    variable v2_area [expr {$V2_a + 2*$V2_c}]                 ;# 0.20
    # Metal1 column round via1 (V1.c)
    variable m1_col  [expr {$v1_area + 2*$V1_c}]                ;# 0.22
    # Metal2 strap and gap (Mn.a, Mn.b), under Mn.e's width
    variable m2_strap 0.30
    variable m2_gap   0.26
    # Ring tap width (Cnt.c, Cont, Cnt.c), rounded up
    variable tap_w   0.36
}

# Rppd bars (sections 5.13 and 6.3)
namespace eval fk::rule {
    # 5.13 SalBlock
    variable Sal_c  0.20   ;# Sal.c min SalBlock extension over Activ or GatPoly
    # 6.3 Rppd
    variable Rppd_a 0.50   ;# Rppd.a min GatPoly width
    variable Rppd_b 0.18   ;# Rppd.b min pSD enclosure of GatPoly
    variable Rppd_c 0.20   ;# Rppd.c min and max SalBlock space to Cont
    variable Rppd_d 0.18   ;# Rppd.d min EXTBlock enclosure of GatPoly
    variable Rppd_e 0.50   ;# Rppd.e min SalBlock length (the body length)

    # Bar head (Rppd.c, Cont, Cnt.d)
    variable rppd_head  [expr {$Rppd_c + $Cnt_a + $Cnt_d}]    ;# 0.43
    # Bar space, SalBlocks meeting (Sal.c)
    variable rppd_space [expr {2 * $Sal_c}]                   ;# 0.40
    # Strap reach past the outer bars (Sal.c, Rppd.b, Rppd.d)
    variable rppd_edge  [expr {max($Sal_c, $Rppd_b, $Rppd_d)}] ;# 0.20
}

# Ring contact reach (section 7.2.2)
namespace eval fk::rule {
    variable LU_d   6.0    ;# LU.d  max extension of an NWell tie's Activ beyond Cont

    # Reach along the diffusion (LU.d, LU.d1)
    # The kit's Magic and KLayout decks grow every Cont by squares inside the
    # tie's Activ, so the bound is a distance along the diffusion, and two
    # contacts on a straight side may stand twice as far apart.
    variable ring_contact_reach [expr {min($LU_d, $LU_d1)}]   ;# 6.0
}
