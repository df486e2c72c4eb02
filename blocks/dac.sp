* dac: 8-bit rppd resistor-string DAC for vtune: a two-level folded string
* with Gray-coded switch trees and an RC output pole near 2 MHz (DR-2)
*
* Ports (in this order):
*   code7..code0  in   the logic's sigma-delta output, 0 / vdd, binary,
*                      code7 the most significant bit; a new code each 8 ns
*                      (125 MHz)
*   vtune         out  from vdd/512 (code 0) to vdd - vdd/512 (code 255) in
*                      steps of vdd/256; a source resistance of about
*                      150 kohm, the same for every code, into the block's
*                      own 0.49 pF, which sets the pole; a capacitive load
*                      on vtune adds to that capacitor (see the notes)
*   vdd           1.2 V rail (no port crosses to the 2.5 V rail)
*   gnd           ground, nMOS bulk and rppd substrate
*
* Why this form. A flat 256-tap string needs 256 resistors and a 510-switch
* tree, too many devices for the whole multiplier's deck; two levels need
* 16 + 16 taps.
* - Coarse string: 16 segments of 16 units of about 100 ohm. No tap inside a
*   segment is used, so each segment is one rppd of 1.6 kohm (25.6 kohm in
*   all, 56 uW). Nodes s0 = gnd, s1..s15, s16 = vdd.
* - Folded fine string: segment k = code[7:4] always lies between an even
*   node E = s(2 ((k+1) >> 1)) and an odd node O = s(2 (k >> 1) + 1), so
*   that E is its bottom for even k and its top for odd k. A fine string of
*   15 x R, R = 25 kohm, with a shorter resistor at each end runs from E to
*   O; taps t0..t15 sit at (p + 1/2)/16 of the way from E. Code 16 k + j
*   takes tap p = j (k even) or p = 15 - j (k odd): the output is
*   s(k) + (j + 1/2)/16 of the segment, monotonic by construction. At every
*   segment boundary one end of the fine string stays where it is, and so
*   does the selected tap next to it; only the far end moves, by two
*   segments. A plain string whose two ends both move with the segment was
*   built first: its whole fine string and the trees' inner nodes swung at
*   each boundary, and a 125 MHz toggle between codes 127 and 128 averaged
*   4.4 lsb low (see the notes).
* - Gray-coded trees: each tree is keyed by bits of the Gray code
*   g = code ^ (code >> 1), its leaves in Gray order. A step of one code
*   flips one level of a tree, and the newly selected branch already sits
*   on the neighbouring tap or node, or on the same node, so inner nodes
*   barely move. The Gray code's reflection is the folding: g[3:0] = Gray(p)
*   for both parities of k, so the fine tree needs no other decoding. The
*   odd tree is keyed by Gray(k >> 1) = g[7:5] over the 8 odd nodes; the
*   even tree by Gray(k) = g[7:4] over 16 leaves, leaf k on E(k).
* - Loading error: the fine string (400 kohm) shunts its 1.6 kohm segment by
*   0.4%, and its current (0.19 uA) drops a voltage in each coarse switch
*   path (three or four switches in series, 1 to 5 kohm) that widens the
*   step at the boundaries that pivot on that end by twice the path over
*   R. The end resistors are R/2 less the mean path of their tree (even end
*   9.4 kohm, odd end 10.2 kohm, from the boundary steps of blk_dac at tt),
*   which takes out the mean of that error; what is left is the path's
*   spread with the node voltage. The bench prints the worst DNL and INL.
* - Equalising resistors: the fine string's source resistance at tap p is
*   about R (p + 1/2)(15.5 - p)/16, 12 to 100 kohm. Each tap feeds the tree
*   through R ((p - 7.5)^2 - 0.25)/16, so that every tap shows about
*   100 kohm: no DC current flows in them (no DC error), and the output
*   pole, and the averaging of the sigma-delta's toggling, are nearly the
*   same for every code.
* - Output: 20 kohm from the tree to vtune; 0.49 pF cap_cmim to gnd, which
*   with the source's 130 kohm and the strings' own capacitance gives the
*   2 MHz pole.
* Switches: transmission gates (TG) where a switch passes mid-rail
* voltages; nMOS only where it passes 0.3 V at most, pMOS only where it
* passes 0.9 V at least (they conduct better there than a TG does at
* mid-rail, and save devices). The fine tree passes every segment's
* voltage: TGs only, small and with equal nMOS and pMOS widths, so that
* their charge and feedthrough roughly cancel. Each Gray bit and its
* complement come from two TG multiplexers (XOR and XNOR) on the code bits
* and their complements (eight inverters).
* Count: 200 MOS (limit 220), 48 rppd (limit 48), 1 cap_cmim.

.subckt dac code7 code6 code5 code4 code3 code2 code1 code0 vtune vdd gnd

* ==== bit complements ====
XMPI0 nb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; data of the g0 multiplexers
XMNI0 nb0 code0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XMPI0
XMPI1 nb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; data of g1, select of g0
XMNI1 nb1 code1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XMPI1
XMPI2 nb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; data of g2, select of g1
XMNI2 nb2 code2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XMPI2
XMPI3 nb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u    ; data of g3, select of g2
XMNI3 nb3 code3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XMPI3
XMPI4 nb4 code4 vdd vdd sg13_lv_pmos w=4u l=0.13u    ; data of g4: the even tree's 16 leaf switches
XMNI4 nb4 code4 gnd gnd sg13_lv_nmos w=2u l=0.13u    ; (about 0.15 pF) behind a TG; select of g3
XMPI5 nb5 code5 vdd vdd sg13_lv_pmos w=2u l=0.13u    ; data of g5: 12 coarse switches behind a TG
XMNI5 nb5 code5 gnd gnd sg13_lv_nmos w=1u l=0.13u    ; as XMPI5
XMPI6 nb6 code6 vdd vdd sg13_lv_pmos w=2u l=0.13u    ; data of g6, select of g5
XMNI6 nb6 code6 gnd gnd sg13_lv_nmos w=1u l=0.13u    ; as XMPI6
XMPI7 nb7 code7 vdd vdd sg13_lv_pmos w=2u l=0.13u    ; ng7: the four root TGs; select of g6
XMNI7 nb7 code7 gnd gnd sg13_lv_nmos w=1u l=0.13u    ; as XMPI7

* ==== Gray bits g(i) = code(i) ^ code(i+1) and complements (g7 = code7) ====
* XOR: code(i+1) = 0 passes code(i), = 1 passes nb(i); XNOR the reverse
XNG6a g6  nb7   code6 gnd sg13_lv_nmos w=1u l=0.13u    ; coarse levels: 1/2 um TGs, about 2 kohm
XPG6a g6  code7 code6 vdd sg13_lv_pmos w=2u l=0.13u    ; into 0.1 pF: 0.2 ns
XNG6b g6  code7 nb6   gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG6b g6  nb7   nb6   vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG6c ng6 nb7   nb6   gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG6c ng6 code7 nb6   vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG6d ng6 code7 code6 gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG6d ng6 nb7   code6 vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG5a g5  nb6   code5 gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG5a g5  code6 code5 vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG5b g5  code6 nb5   gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG5b g5  nb6   nb5   vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG5c ng5 nb6   nb5   gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG5c ng5 code6 nb5   vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG5d ng5 code6 code5 gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG5d ng5 nb6   code5 vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG4a g4  nb5   code4 gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a; drives the even tree's 16 leaves
XPG4a g4  code5 code4 vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG4b g4  code5 nb4   gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG4b g4  nb5   nb4   vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG4c ng4 nb5   nb4   gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG4c ng4 code5 nb4   vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG4d ng4 code5 code4 gnd sg13_lv_nmos w=1u l=0.13u    ; as XNG6a
XPG4d ng4 nb5   code4 vdd sg13_lv_pmos w=2u l=0.13u    ; as XPG6a
XNG3a g3  nb4   code3 gnd sg13_lv_nmos w=0.5u l=0.13u  ; fine levels drive small TGs: 0.5/1 um
XPG3a g3  code4 code3 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG3b g3  code4 nb3   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG3b g3  nb4   nb3   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG3c ng3 nb4   nb3   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG3c ng3 code4 nb3   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG3d ng3 code4 code3 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG3d ng3 nb4   code3 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG2a g2  nb3   code2 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG2a g2  code3 code2 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG2b g2  code3 nb2   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG2b g2  nb3   nb2   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG2c ng2 nb3   nb2   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG2c ng2 code3 nb2   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG2d ng2 code3 code2 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG2d ng2 nb3   code2 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG1a g1  nb2   code1 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG1a g1  code2 code1 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG1b g1  code2 nb1   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG1b g1  nb2   nb1   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG1c ng1 nb2   nb1   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG1c ng1 code2 nb1   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG1d ng1 code2 code1 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG1d ng1 nb2   code1 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG0a g0  nb1   code0 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG0a g0  code1 code0 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG0b g0  code1 nb0   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG0b g0  nb1   nb0   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG0c ng0 nb1   nb0   gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG0c ng0 code1 nb0   vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a
XNG0d ng0 code1 code0 gnd sg13_lv_nmos w=0.5u l=0.13u  ; as XNG3a
XPG0d ng0 nb1   code0 vdd sg13_lv_pmos w=1u l=0.13u    ; as XNG3a

* ==== coarse string: 16 segments of 16 units (100 ohm), 1.6 kohm each ====
XRS01 gnd s1  gnd rppd w=1u l=5.9u    ; 1.6 kohm; 1 um wide for matching, 3 uA/um
XRS02 s1  s2  gnd rppd w=1u l=5.9u    ; as XRS01
XRS03 s2  s3  gnd rppd w=1u l=5.9u    ; as XRS01
XRS04 s3  s4  gnd rppd w=1u l=5.9u    ; as XRS01
XRS05 s4  s5  gnd rppd w=1u l=5.9u    ; as XRS01
XRS06 s5  s6  gnd rppd w=1u l=5.9u    ; as XRS01
XRS07 s6  s7  gnd rppd w=1u l=5.9u    ; as XRS01
XRS08 s7  s8  gnd rppd w=1u l=5.9u    ; as XRS01
XRS09 s8  s9  gnd rppd w=1u l=5.9u    ; as XRS01
XRS10 s9  s10 gnd rppd w=1u l=5.9u    ; as XRS01
XRS11 s10 s11 gnd rppd w=1u l=5.9u    ; as XRS01
XRS12 s11 s12 gnd rppd w=1u l=5.9u    ; as XRS01
XRS13 s12 s13 gnd rppd w=1u l=5.9u    ; as XRS01
XRS14 s13 s14 gnd rppd w=1u l=5.9u    ; as XRS01
XRS15 s14 s15 gnd rppd w=1u l=5.9u    ; as XRS01
XRS16 s15 vdd gnd rppd w=1u l=5.9u    ; as XRS01

* ==== even tree: E = s(2 ((k+1) >> 1)), k = code[7:4], a Gray tree over k ====
* leaf k at position Gray(k) = (g7 g6 g5 g4); E(k): k 0: s0, 1-2: s2, 3-4: s4,
* 5-6: s6, 7-8: s8, 9-10: s10, 11-12: s12, 13-14: s14, 15: s16. Where one step
* of k keeps E, the newly selected branch already sits on the same node.
* level g4: ea0 = k0|k1, ea1 = k3|k2, ea2 = k7|k6, ea3 = k4|k5,
*           ea4 = k15|k14, ea5 = k12|k13, ea6 = k8|k9, ea7 = k11|k10
XEN00 ea0 ng4   gnd  gnd sg13_lv_nmos w=2u l=0.13u  ; k0: s0; nMOS only below 0.3 V: under 300 ohm
XEN01 ea0 g4    s2   gnd sg13_lv_nmos w=2u l=0.13u  ; k1: s2
XEN10 ea1 ng4   s4   gnd sg13_lv_nmos w=2u l=0.13u  ; k3: s4
XEN11 ea1 g4    s2   gnd sg13_lv_nmos w=2u l=0.13u  ; k2: s2
XEN20 ea2 ng4   s8   gnd sg13_lv_nmos w=4u l=0.13u  ; k7: s8; TG near mid-rail: 4/8 um, about
XEP20 ea2 g4    s8   vdd sg13_lv_pmos w=8u l=0.13u  ; 1.4 kohm (tt) at 0.6 V
XEN21 ea2 g4    s6   gnd sg13_lv_nmos w=4u l=0.13u  ; k6: s6
XEP21 ea2 ng4   s6   vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEN30 ea3 ng4   s4   gnd sg13_lv_nmos w=4u l=0.13u  ; k4: s4
XEP30 ea3 g4    s4   vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEN31 ea3 g4    s6   gnd sg13_lv_nmos w=4u l=0.13u  ; k5: s6
XEP31 ea3 ng4   s6   vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEP40 ea4 g4    vdd  vdd sg13_lv_pmos w=4u l=0.13u  ; k15: s16 = vdd; pMOS only above 0.85 V:
XEP41 ea4 ng4   s14  vdd sg13_lv_pmos w=4u l=0.13u  ; k14: s14; under 700 ohm
XEP50 ea5 g4    s12  vdd sg13_lv_pmos w=4u l=0.13u  ; k12: s12
XEP51 ea5 ng4   s14  vdd sg13_lv_pmos w=4u l=0.13u  ; k13: s14
XEN60 ea6 ng4   s8   gnd sg13_lv_nmos w=4u l=0.13u  ; k8: s8
XEP60 ea6 g4    s8   vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEN61 ea6 g4    s10  gnd sg13_lv_nmos w=4u l=0.13u  ; k9: s10
XEP61 ea6 ng4   s10  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEN70 ea7 ng4   s12  gnd sg13_lv_nmos w=4u l=0.13u  ; k11: s12
XEP70 ea7 g4    s12  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEN71 ea7 g4    s10  gnd sg13_lv_nmos w=4u l=0.13u  ; k10: s10
XEP71 ea7 ng4   s10  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
* level g5: eb0 = ea0|ea1 (k 0-3), eb1 = ea2|ea3 (k 4-7), eb2 = ea4|ea5 (k 12-15),
*           eb3 = ea6|ea7 (k 8-11)
XEN80 eb0 ng5   ea0  gnd sg13_lv_nmos w=2u l=0.13u  ; as XEN00
XEN81 eb0 g5    ea1  gnd sg13_lv_nmos w=2u l=0.13u  ; as XEN00
XEN82 eb1 ng5   ea2  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEP82 eb1 g5    ea2  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEN83 eb1 g5    ea3  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEP83 eb1 ng5   ea3  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEP84 eb2 g5    ea4  vdd sg13_lv_pmos w=4u l=0.13u  ; as XEP40
XEP85 eb2 ng5   ea5  vdd sg13_lv_pmos w=4u l=0.13u  ; as XEP40
XEN86 eb3 ng5   ea6  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEP86 eb3 g5    ea6  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEN87 eb3 g5    ea7  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEP87 eb3 ng5   ea7  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
* level g6: ec0 = eb0|eb1 (k 0-7), ec1 = eb2|eb3 (k 8-15)
XEN90 ec0 ng6   eb0  gnd sg13_lv_nmos w=2u l=0.13u  ; as XEN00
XEN91 ec0 g6    eb1  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEP91 ec0 ng6   eb1  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XEP92 ec1 g6    eb2  vdd sg13_lv_pmos w=4u l=0.13u  ; as XEP40
XEN93 ec1 g6    eb3  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEP93 ec1 ng6   eb3  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
* root g7 = code7: ee = ec0|ec1
XENA0 ee  nb7   ec0  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEPA0 ee  code7 ec0  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XENA1 ee  code7 ec1  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XEPA1 ee  nb7   ec1  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20

* ==== odd tree: O = s(2m+1), m = code[7:5], leaves in Gray order ====
* Gray level g5: oq0 = s1 | s3, oq1 = s7 | s5, oq2 = s15 | s13, oq3 = s9 | s11
XON00 oq0 ng5   s1   gnd sg13_lv_nmos w=2u l=0.13u  ; as XEN00
XON01 oq0 g5    s3   gnd sg13_lv_nmos w=2u l=0.13u  ; as XEN00
XON10 oq1 ng5   s7   gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP10 oq1 g5    s7   vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XON11 oq1 g5    s5   gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP11 oq1 ng5   s5   vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XOP20 oq2 g5    s15  vdd sg13_lv_pmos w=4u l=0.13u  ; as XEP60
XOP21 oq2 ng5   s13  vdd sg13_lv_pmos w=4u l=0.13u  ; as XEP60
XON30 oq3 ng5   s9   gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP30 oq3 g5    s9   vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XON31 oq3 g5    s11  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP31 oq3 ng5   s11  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
* Gray level g6: oh0 = oq0 | oq1, oh1 = oq2 | oq3
XON40 oh0 ng6   oq0  gnd sg13_lv_nmos w=2u l=0.13u  ; as XEN00
XON41 oh0 g6    oq1  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP41 oh0 ng6   oq1  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XOP42 oh1 g6    oq2  vdd sg13_lv_pmos w=4u l=0.13u  ; as XEP60
XON43 oh1 g6    oq3  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP43 oh1 ng6   oq3  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
* root g7 = code7: oo = oh0 | oh1
XON50 oo  nb7   oh0  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP50 oo  code7 oh0  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20
XON51 oo  code7 oh1  gnd sg13_lv_nmos w=4u l=0.13u  ; as XEN20
XOP51 oo  nb7   oh1  vdd sg13_lv_pmos w=8u l=0.13u  ; as XEP20

* ==== folded fine string from ee to oo: taps t0..t15 at (p + 1/2) R ====
XRF00 ee  t0  gnd rppd w=0.5u l=18.1u ; 9.4 kohm: R/2 less the mean even-tree path (3.1 kohm), so
*                                       that t0 sits half a step from E (see the header)
XRF01 t0  t1  gnd rppd w=0.5u l=48.5u ; R = 25 kohm: 16x the coarse segment, 4x the worst coarse path
XRF02 t1  t2  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF03 t2  t3  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF04 t3  t4  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF05 t4  t5  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF06 t5  t6  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF07 t6  t7  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF08 t7  t8  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF09 t8  t9  gnd rppd w=0.5u l=48.5u ; as XRF01
XRF10 t9  t10 gnd rppd w=0.5u l=48.5u ; as XRF01
XRF11 t10 t11 gnd rppd w=0.5u l=48.5u ; as XRF01
XRF12 t11 t12 gnd rppd w=0.5u l=48.5u ; as XRF01
XRF13 t12 t13 gnd rppd w=0.5u l=48.5u ; as XRF01
XRF14 t13 t14 gnd rppd w=0.5u l=48.5u ; as XRF01
XRF15 t14 t15 gnd rppd w=0.5u l=48.5u ; as XRF01
XRF16 t15 oo  gnd rppd w=0.5u l=19.7u ; 10.2 kohm: R/2 less the mean odd-tree path (2.3 kohm)

* ==== equalising resistors R ((p - 7.5)^2 - 0.25)/16 (none at p = 7, 8) ====
XRE00 t0  u0  gnd rppd w=0.5u l=170.2u ; 87.5 kohm  (56/16 R)
XRE01 t1  u1  gnd rppd w=0.5u l=127.5u ; 65.6 kohm  (42/16 R)
XRE02 t2  u2  gnd rppd w=0.5u l=91.1u ; 46.9 kohm   (30/16 R)
XRE03 t3  u3  gnd rppd w=0.5u l=60.7u ; 31.3 kohm   (20/16 R)
XRE04 t4  u4  gnd rppd w=0.5u l=36.3u ; 18.8 kohm   (12/16 R)
XRE05 t5  u5  gnd rppd w=0.5u l=18.1u ; 9.4 kohm    (6/16 R)
XRE06 t6  u6  gnd rppd w=0.5u l=5.93u ; 3.1 kohm    (2/16 R)
XRE09 t9  u9  gnd rppd w=0.5u l=5.93u ; as XRE06
XRE10 t10 u10 gnd rppd w=0.5u l=18.1u ; as XRE05
XRE11 t11 u11 gnd rppd w=0.5u l=36.3u ; as XRE04
XRE12 t12 u12 gnd rppd w=0.5u l=60.7u ; as XRE03
XRE13 t13 u13 gnd rppd w=0.5u l=91.1u ; as XRE02
XRE14 t14 u14 gnd rppd w=0.5u l=127.5u ; as XRE01
XRE15 t15 u15 gnd rppd w=0.5u l=170.2u ; as XRE00

* ==== fine tree keyed by g3..g0, leaf Q = Gray(p) ====
* level g0: fq0 = t0|t1, fq1 = t3|t2, fq2 = t7|t6, fq3 = t4|t5,
*           fq4 = t15|t14, fq5 = t12|t13, fq6 = t8|t9, fq7 = t11|t10
XFN00 fq0 ng0 u0  gnd sg13_lv_nmos w=1u l=0.13u    ; no DC current: small TG (about 4 kohm at
XFP00 fq0 g0  u0  vdd sg13_lv_pmos w=1u l=0.13u    ; mid-rail) against 100 kohm; equal widths
XFN01 fq0 g0  u1  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP01 fq0 ng0 u1  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN02 fq1 ng0 u3  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP02 fq1 g0  u3  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN03 fq1 g0  u2  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP03 fq1 ng0 u2  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN04 fq2 ng0 t7  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP04 fq2 g0  t7  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN05 fq2 g0  u6  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP05 fq2 ng0 u6  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN06 fq3 ng0 u4  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP06 fq3 g0  u4  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN07 fq3 g0  u5  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP07 fq3 ng0 u5  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN08 fq4 ng0 u15 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP08 fq4 g0  u15 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN09 fq4 g0  u14 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP09 fq4 ng0 u14 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN0A fq5 ng0 u12 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP0A fq5 g0  u12 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN0B fq5 g0  u13 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP0B fq5 ng0 u13 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN0C fq6 ng0 t8  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP0C fq6 g0  t8  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN0D fq6 g0  u9  gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP0D fq6 ng0 u9  vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN0E fq7 ng0 u11 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP0E fq7 g0  u11 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN0F fq7 g0  u10 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP0F fq7 ng0 u10 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
* level g1: fh0 = fq0|fq1, fh1 = fq2|fq3, fh2 = fq4|fq5, fh3 = fq6|fq7
XFN10 fh0 ng1 fq0 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP10 fh0 g1  fq0 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN11 fh0 g1  fq1 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP11 fh0 ng1 fq1 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN12 fh1 ng1 fq2 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP12 fh1 g1  fq2 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN13 fh1 g1  fq3 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP13 fh1 ng1 fq3 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN14 fh2 ng1 fq4 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP14 fh2 g1  fq4 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN15 fh2 g1  fq5 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP15 fh2 ng1 fq5 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN16 fh3 ng1 fq6 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP16 fh3 g1  fq6 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN17 fh3 g1  fq7 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP17 fh3 ng1 fq7 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
* level g2: fo0 = fh0|fh1, fo1 = fh2|fh3
XFN20 fo0 ng2 fh0 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP20 fo0 g2  fh0 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN21 fo0 g2  fh1 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP21 fo0 ng2 fh1 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN22 fo1 ng2 fh2 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP22 fo1 g2  fh2 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN23 fo1 g2  fh3 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP23 fo1 ng2 fh3 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
* root g3: tap = fo0|fo1
XFN30 tap ng3 fo0 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP30 tap g3  fo0 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00
XFN31 tap g3  fo1 gnd sg13_lv_nmos w=1u l=0.13u    ; as XFN00
XFP31 tap ng3 fo1 vdd sg13_lv_pmos w=1u l=0.13u    ; as XFP00

* ==== output pole ====
XRO tap vtune gnd rppd w=0.5u l=38.8u  ; 20 kohm: keeps the tree's switching charge off vtune's node
XCO vtune gnd cap_cmim w=18u l=18u     ; 0.49 pF: with about 130 kohm and the strings' own
*                                        capacitance, a pole near 2 MHz
.ends dac
