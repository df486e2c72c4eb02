* dac: 8-bit rppd resistor-string DAC for vtune: a two-level folded string
* with Gray-keyed switch trees and an RC output pole near 2 MHz (DR-2)
*
* Ports (in this order):
*   code7..code0  in   the logic's sigma-delta output, 0 / vdd, binary,
*                      code7 the most significant bit; a new code each 8 ns
*                      (125 MHz)
*   vtune         out  from vdd/512 (code 0) to vdd - vdd/512 (code 255) in
*                      steps of vdd/256; a source resistance of about
*                      180-280 kohm, nearly the same for every code, into the
*                      block's own cap_cmim, which sets the pole; a
*                      capacitive load on vtune adds to that capacitor
*   vdd           1.2 V rail (no port crosses to the 2.5 V rail)
*   gnd           ground, nMOS bulk and rppd substrate
*
* Why this form. A flat 256-tap string needs 256 resistors and a 510-switch
* tree; two levels need 16 + 16 taps.
* - Coarse string: 16 segments of 1.6 kohm (25.6 kohm, 47-70 uW over the
*   corners). Nodes s0 = gnd, s1..s15, s16 = vdd.
* - Folded fine string: segment k = code[7:4] always lies between an even
*   node E = s(2 ((k+1) >> 1)) and an odd node O = s(2 (k >> 1) + 1). A fine
*   string of 15 x R (R = 37.5 kohm) with a shorter resistor at each end
*   runs from E to O; taps t0..t15 sit at (p + 1/2)/16 of the way from E.
*   Code 16 k + j takes tap p = j (k even) or p = 15 - j (k odd): monotonic
*   by construction. At every segment boundary one end of the fine string
*   and the selected tap stay where they are; only the far end moves.
* - Gray keys: each tree level is keyed by a bit of g = code ^ (code >> 1),
*   so one code step flips one level of one tree. g[3:0] = Gray(p) for both
*   parities of k (the folding), so the fine tree needs no other decoding.
*   Even tree: its root is keyed by g4, which splits E into the multiples of
*   4 (s0 s4 s8 s12 s16) and the rest (s2 s6 s10 s14): nine leaves, no
*   duplicate, 26 MOS. Odd tree: root code7, then g6, g5: eight leaves, 20
*   MOS. The mid-code carry 127/128 flips only code7: E stays on s8 through
*   the same three switches, the tap stays, O goes from s7 to s9.
* - The DC error. The fine string's current (0.12 uA) flows through the two
*   coarse paths; at each boundary it reverses in the path of the end that
*   stays, so that step grows by 2 (path - 1.8 kohm)/R lsb. A TG at 0.5-0.65
*   V conducts worst at slow_cold (scratch sweep, ss, 1.14 V, -40 C: nMOS 17 kohm um at
*   0.5 V, 290 at 0.6 V; pMOS with its well at vdd 94 kohm um at 0.6 V):
*   the s7, s8 and s9 paths are wide, in fingers of 4
*   um at most (the kit's model gives wrong currents for wider single
*   fingers: a 24 um pMOS showed 42 kohm against 1.4 kohm as 4 fingers);
*   pMOS wells sit on a string node where the switch's node range allows it
*   (body effect down, forward bias 0.16 V at most); R = 37.5 kohm makes the
*   remaining spread small. The end resistors are R/2 less the mean path.
* - Equalising resistors: the fine string's source resistance at tap p is
*   about R (p + 1/2)(15.5 - p)/16. Each tap feeds the tree through
*   R ((p - 7.5)^2 - 0.25)/16, so every tap shows about 4 R = 150 kohm: no DC
*   current flows in them, and the pole and the averaging of the
*   sigma-delta's toggling are nearly the same for every code.
* - Output: 20 kohm from the tree to vtune and a cap_cmim to gnd.
* Switches: TGs where a switch passes mid-rail voltages; nMOS alone at 0.47
* V and below, pMOS alone at 0.71 V and above. The fine tree carries no DC
* current: 1/1 um TGs (little switching charge), all pMOS in one n-well tied
* to tap (its nodes stay within one segment of tap). Gray bits: a 4-MOS XOR;
* the fine keys' complements a 4-MOS XNOR beside it, so that g(i) and ng(i)
* switch at the same moment (with an inverter's delay between them the fine
* TGs' charges did not cancel: 3.5 mV of ripple toggling 133/134); the coarse
* keys' complements an inverter.
* Count: 168 MOS (the form before this one: 200), 48 rppd, 1 cap_cmim.
* Figures: blk_dac at tt, slow_hot, slow_cold and fast_cold (see the notes).

.subckt dac code7 code6 code5 code4 code3 code2 code1 code0 vtune vdd gnd

* ==== complements of code1..code7 (code0 needs none) ====
XMPI1 nb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; supply of the g0 XOR
XMNI1 nb1 code1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u        ; as XMPI1
XMPI2 nb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; supply of the g1 XOR
XMNI2 nb2 code2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u        ; as XMPI2
XMPI3 nb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; supply of the g2 XOR
XMNI3 nb3 code3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u        ; as XMPI3
XMPI4 nb4 code4 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; supply of the g3 XOR
XMNI4 nb4 code4 gnd gnd sg13_lv_nmos w=1u l=0.13u          ; as XMPI4
XMPI5 nb5 code5 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; supply of the g4 XOR
XMNI5 nb5 code5 gnd gnd sg13_lv_nmos w=1u l=0.13u          ; as XMPI5
XMPI6 nb6 code6 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; supply of the g5 XOR
XMNI6 nb6 code6 gnd gnd sg13_lv_nmos w=1u l=0.13u          ; as XMPI6
XMPI7 nb7 code7 vdd vdd sg13_lv_pmos w=4u l=0.13u          ; ng7: the two roots (40 um of gate) and the g6 XOR
XMNI7 nb7 code7 gnd gnd sg13_lv_nmos w=2u l=0.13u          ; as XMPI7

* ==== Gray bits g(i) = code(i) ^ code(i+1), i = 0..6 (g7 = code7), and ng(i) ====
* code(i+1) = 0: the TG (XT) passes code(i); = 1: XI is an inverter on code(i)
* supplied from code(i+1) and nb(i+1). XU/XV (fine keys) or XN makes ng(i).
XT0n g0 nb1 code0 gnd sg13_lv_nmos w=0.5u l=0.13u          ; fine levels g0..g3: at most 16 um of switch gate a key, 0.5/1 um
XT0p g0 code1 code0 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT0n
XI0p g0 code0 code1 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT0n
XI0n g0 code0 nb1 gnd sg13_lv_nmos w=0.5u l=0.13u          ; as XT0n
XU0n ng0 code1 code0 gnd sg13_lv_nmos w=0.5u l=0.13u       ; ng(i) = XNOR, built as the XOR: g(i) and ng(i) switch together, so the
XU0p ng0 nb1 code0 vdd sg13_lv_pmos w=1u l=0.13u           ; fine TGs' nMOS and pMOS charges cancel (an inverter's delay did not)
XV0p ng0 code0 nb1 vdd sg13_lv_pmos w=1u l=0.13u           ; as XU0n
XV0n ng0 code0 code1 gnd sg13_lv_nmos w=0.5u l=0.13u       ; as XU0n
XT1n g1 nb2 code1 gnd sg13_lv_nmos w=0.5u l=0.13u          ; as XT0n
XT1p g1 code2 code1 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT1n
XI1p g1 code1 code2 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT1n
XI1n g1 code1 nb2 gnd sg13_lv_nmos w=0.5u l=0.13u          ; as XT1n
XU1n ng1 code2 code1 gnd sg13_lv_nmos w=0.5u l=0.13u       ; as XU0n
XU1p ng1 nb2 code1 vdd sg13_lv_pmos w=1u l=0.13u           ; as XU0n
XV1p ng1 code1 nb2 vdd sg13_lv_pmos w=1u l=0.13u           ; as XU1n
XV1n ng1 code1 code2 gnd sg13_lv_nmos w=0.5u l=0.13u       ; as XU1n
XT2n g2 nb3 code2 gnd sg13_lv_nmos w=0.5u l=0.13u          ; as XT0n
XT2p g2 code3 code2 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT2n
XI2p g2 code2 code3 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT2n
XI2n g2 code2 nb3 gnd sg13_lv_nmos w=0.5u l=0.13u          ; as XT2n
XU2n ng2 code3 code2 gnd sg13_lv_nmos w=0.5u l=0.13u       ; as XU0n
XU2p ng2 nb3 code2 vdd sg13_lv_pmos w=1u l=0.13u           ; as XU0n
XV2p ng2 code2 nb3 vdd sg13_lv_pmos w=1u l=0.13u           ; as XU2n
XV2n ng2 code2 code3 gnd sg13_lv_nmos w=0.5u l=0.13u       ; as XU2n
XT3n g3 nb4 code3 gnd sg13_lv_nmos w=0.5u l=0.13u          ; as XT0n
XT3p g3 code4 code3 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT3n
XI3p g3 code3 code4 vdd sg13_lv_pmos w=1u l=0.13u          ; as XT3n
XI3n g3 code3 nb4 gnd sg13_lv_nmos w=0.5u l=0.13u          ; as XT3n
XU3n ng3 code4 code3 gnd sg13_lv_nmos w=0.5u l=0.13u       ; as XU0n
XU3p ng3 nb4 code3 vdd sg13_lv_pmos w=1u l=0.13u           ; as XU0n
XV3p ng3 code3 nb4 vdd sg13_lv_pmos w=1u l=0.13u           ; as XU3n
XV3n ng3 code3 code4 gnd sg13_lv_nmos w=0.5u l=0.13u       ; as XU3n
XT4n g4 nb5 code4 gnd sg13_lv_nmos w=1u l=0.13u            ; coarse levels g4..g6: up to 76 um of switch gate a key
XT4p g4 code5 code4 vdd sg13_lv_pmos w=2u l=0.13u          ; as XT4n
XI4p g4 code4 code5 vdd sg13_lv_pmos w=2u l=0.13u          ; as XT4n
XI4n g4 code4 nb5 gnd sg13_lv_nmos w=1u l=0.13u            ; as XT4n
XN4p ng4 g4 vdd vdd sg13_lv_pmos w=4u l=0.13u              ; ng(i) 2/4 um inverter: a few ns into about 0.1 pF, within the 8 ns code
XN4n ng4 g4 gnd gnd sg13_lv_nmos w=2u l=0.13u              ; as XN4p
XT5n g5 nb6 code5 gnd sg13_lv_nmos w=1u l=0.13u            ; as XT4n
XT5p g5 code6 code5 vdd sg13_lv_pmos w=2u l=0.13u          ; as XT5n
XI5p g5 code5 code6 vdd sg13_lv_pmos w=2u l=0.13u          ; as XT5n
XI5n g5 code5 nb6 gnd sg13_lv_nmos w=1u l=0.13u            ; as XT5n
XN5p ng5 g5 vdd vdd sg13_lv_pmos w=4u l=0.13u              ; as XN4n
XN5n ng5 g5 gnd gnd sg13_lv_nmos w=2u l=0.13u              ; as XN5p
XT6n g6 nb7 code6 gnd sg13_lv_nmos w=1u l=0.13u            ; as XT4n
XT6p g6 code7 code6 vdd sg13_lv_pmos w=2u l=0.13u          ; as XT6n
XI6p g6 code6 code7 vdd sg13_lv_pmos w=2u l=0.13u          ; as XT6n
XI6n g6 code6 nb7 gnd sg13_lv_nmos w=1u l=0.13u            ; as XT6n
XN6p ng6 g6 vdd vdd sg13_lv_pmos w=4u l=0.13u              ; as XN4n
XN6n ng6 g6 gnd gnd sg13_lv_nmos w=2u l=0.13u              ; as XN6p

* ==== coarse string: 16 segments of 1.6 kohm, s0 = gnd .. s16 = vdd ====
XRS01 gnd s1 gnd rppd w=1u l=5.9u                          ; 1.6 kohm, 1 um wide for matching; 25.6 kohm in all
XRS02 s1 s2 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS03 s2 s3 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS04 s3 s4 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS05 s4 s5 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS06 s5 s6 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS07 s6 s7 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS08 s7 s8 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS09 s8 s9 gnd rppd w=1u l=5.9u                           ; as XRS01
XRS10 s9 s10 gnd rppd w=1u l=5.9u                          ; as XRS01
XRS11 s10 s11 gnd rppd w=1u l=5.9u                         ; as XRS01
XRS12 s11 s12 gnd rppd w=1u l=5.9u                         ; as XRS01
XRS13 s12 s13 gnd rppd w=1u l=5.9u                         ; as XRS01
XRS14 s13 s14 gnd rppd w=1u l=5.9u                         ; as XRS01
XRS15 s14 s15 gnd rppd w=1u l=5.9u                         ; as XRS01
XRS16 s15 vdd gnd rppd w=1u l=5.9u                         ; as XRS01

* ==== even tree: E = s(2 ((k+1) >> 1)), k = code[7:4], Gray key (g7 g6 g5 g4) ====
* root g4: g4 = 1 for k 1,2,5,6,9,10,13,14 (ep: s2 s6 s10 s14), g4 = 0 for
* k 0,3,4,7,8,11,12,15 (eq: s0 s4 s4 s8 s8 s12 s12 s16): nine leaves, no duplicates.
* s8 (E of codes 112-143, at 0.57 V where a TG conducts worst) is three TGs from ee,
* and its path holds still over the mid-code carry (g7 keys none of it).
XN_ee_ep ee g4 ep gnd sg13_lv_nmos w=20u l=0.13u ng=5      ; root TGs pass 0..vdd: 20/20 um, 5 fingers; pMOS well at vdd
XP_ee_ep ee ng4 ep vdd sg13_lv_pmos w=20u l=0.13u ng=5     ; as XN_ee_ep
XN_ee_eq ee ng4 eq gnd sg13_lv_nmos w=20u l=0.13u ng=5     ; as XN_ee_ep
XP_ee_eq ee g4 eq vdd sg13_lv_pmos w=20u l=0.13u ng=5      ; as XN_ee_ep
* ep = g6 ? ep1 (s6 | s10) : ep0 (s2 | s14)
XN_ep_ep1 ep g6 ep1 gnd sg13_lv_nmos w=12u l=0.13u ng=3    ; passes s6 or s10: 12/12 um
XP_ep_ep1 ep ng6 ep1 s12 sg13_lv_pmos w=12u l=0.13u ng=3   ; well at s12: ep stays at or below s14 (forward 0.16 V at most)
XN_ep_ep0 ep ng6 ep0 gnd sg13_lv_nmos w=4u l=0.13u         ; passes s2 or s14, near the rails: 4/4 um
XP_ep_ep0 ep g6 ep0 vdd sg13_lv_pmos w=4u l=0.13u          ; as XN_ep_ep0
XN_ep0_s2 ep0 nb7 s2 gnd sg13_lv_nmos w=4u l=0.13u         ; k 1,2: s2, nMOS alone below 0.2 V
XP_ep0_s14 ep0 nb7 s14 s14 sg13_lv_pmos w=4u l=0.13u       ; k 13,14: s14, pMOS alone above 0.99 V; well on its leaf
XN_ep1_s6 ep1 nb7 s6 gnd sg13_lv_nmos w=12u l=0.13u ng=3   ; k 5,6: s6 (0.43-0.47 V), nMOS alone: 12 um, 3 fingers
XP_ep1_s10 ep1 nb7 s10 s10 sg13_lv_pmos w=12u l=0.13u ng=3 ; k 9,10: s10 (0.71-0.79 V), pMOS alone; well on its leaf
* eq = g5 ? eq1 (s4 | s12) : eq0 (s8 | eq00)
XN_eq_eq1 eq g5 eq1 gnd sg13_lv_nmos w=12u l=0.13u ng=3    ; passes s4 or s12: 12/12 um
XP_eq_eq1 eq ng5 eq1 vdd sg13_lv_pmos w=12u l=0.13u ng=3   ; as XN_eq_eq1
XN_eq_eq0 eq ng5 eq0 gnd sg13_lv_nmos w=24u l=0.13u ng=6   ; the s8 path: 24/24 um, 6 fingers (0.57 V at slow_cold)
XP_eq_eq0 eq g5 eq0 vdd sg13_lv_pmos w=24u l=0.13u ng=6    ; as XN_eq_eq0; eq0 reaches vdd, so the well is at vdd
XN_eq1_s4 eq1 nb7 s4 gnd sg13_lv_nmos w=4u l=0.13u         ; k 3,4: s4 (0.29-0.32 V), nMOS alone
XP_eq1_s12 eq1 nb7 s12 s12 sg13_lv_pmos w=4u l=0.13u       ; k 11,12: s12 (0.86-0.95 V), pMOS alone; well on its leaf
XN_eq0_s8 eq0 g6 s8 gnd sg13_lv_nmos w=24u l=0.13u ng=6    ; k 7,8: s8, as XN_eq_eq0
XP_eq0_s8 eq0 ng6 s8 vdd sg13_lv_pmos w=24u l=0.13u ng=6   ; as XP_eq_eq0
XN_eq0_eq00 eq0 ng6 eq00 gnd sg13_lv_nmos w=4u l=0.13u     ; passes gnd or vdd: 4/4 um
XP_eq0_eq00 eq0 g6 eq00 vdd sg13_lv_pmos w=4u l=0.13u      ; as XN_eq0_eq00
XN_eq00_gnd eq00 nb7 gnd gnd sg13_lv_nmos w=4u l=0.13u     ; k 0: s0 = gnd
XP_eq00_vdd eq00 nb7 vdd vdd sg13_lv_pmos w=4u l=0.13u     ; k 15: s16 = vdd

* ==== odd tree: O = s(2m+1), m = code[7:5], Gray key (g7 g6 g5) ====
XN_oo_oh oo code7 oh gnd sg13_lv_nmos w=20u l=0.13u ng=5   ; root: as XN_ee_ep; its flip is the mid-code carry
XP_oo_oh oo nb7 oh vdd sg13_lv_pmos w=20u l=0.13u ng=5     ; as XN_ee_ep
XN_oo_ol oo nb7 ol gnd sg13_lv_nmos w=20u l=0.13u ng=5     ; as XN_ee_ep
XP_oo_ol oo code7 ol vdd sg13_lv_pmos w=20u l=0.13u ng=5   ; as XN_ee_ep
* ol = g6 ? ol1 (s5 | s7) : ol0 (s1 | s3)
XN_ol_ol0 ol ng6 ol0 gnd sg13_lv_nmos w=4u l=0.13u         ; passes s1 or s3 (below 0.25 V): nMOS alone
XN_ol_ol1 ol g6 ol1 gnd sg13_lv_nmos w=12u l=0.13u ng=3    ; passes s5 or s7: 12/12 um
XP_ol_ol1 ol ng6 ol1 s7 sg13_lv_pmos w=12u l=0.13u ng=3    ; well at s7: ol never exceeds s7
XN_ol0_s1 ol0 ng5 s1 gnd sg13_lv_nmos w=4u l=0.13u         ; m 0: s1
XN_ol0_s3 ol0 g5 s3 gnd sg13_lv_nmos w=4u l=0.13u          ; m 1: s3
XN_ol1_s7 ol1 ng5 s7 gnd sg13_lv_nmos w=12u l=0.13u ng=3   ; m 3: s7 (0.50-0.55 V), TG 12/12 um
XP_ol1_s7 ol1 g5 s7 s7 sg13_lv_pmos w=12u l=0.13u ng=3     ; well on its leaf
XN_ol1_s5 ol1 g5 s5 gnd sg13_lv_nmos w=12u l=0.13u ng=3    ; m 2: s5 (0.36-0.39 V), nMOS alone
* oh = g6 ? oh1 (s9 | s11) : oh0 (s13 | s15)
XP_oh_oh0 oh g6 oh0 s13 sg13_lv_pmos w=4u l=0.13u          ; passes s13 or s15: pMOS alone; well at s13 (oh stays below s15)
XN_oh_oh1 oh g6 oh1 gnd sg13_lv_nmos w=12u l=0.13u ng=3    ; passes s9 or s11: 12 um nMOS
XP_oh_oh1 oh ng6 oh1 s13 sg13_lv_pmos w=16u l=0.13u ng=4   ; 16 um pMOS, 4 fingers; well at s13 as XP_oh_oh0
XN_oh1_s9 oh1 ng5 s9 gnd sg13_lv_nmos w=12u l=0.13u ng=3   ; m 4: s9 (0.64-0.71 V): TG 12/16 um
XP_oh1_s9 oh1 g5 s9 s11 sg13_lv_pmos w=16u l=0.13u ng=4    ; well at s11: oh1 is s9 or s11
XP_oh1_s11 oh1 ng5 s11 s11 sg13_lv_pmos w=12u l=0.13u ng=3 ; m 5: s11 (0.78-0.87 V), pMOS alone; well on its leaf
XP_oh0_s15 oh0 g5 s15 s13 sg13_lv_pmos w=4u l=0.13u        ; m 7: s15; well at s13 (forward 0.16 V at most)
XP_oh0_s13 oh0 ng5 s13 s13 sg13_lv_pmos w=4u l=0.13u       ; m 6: s13

* ==== folded fine string ee .. oo: taps t0..t15 at (p + 1/2) R from ee ====
XRF00 ee t0 gnd rppd w=0.5u l=32.8u                        ; 16.95 kohm: R/2 less the mean coarse path (1.8 kohm)
XRF01 t0 t1 gnd rppd w=0.5u l=72.9u                        ; R = 37.5 kohm: 23x the segment; the coarse paths' spread over R sets the boundary DNL
XRF02 t1 t2 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF03 t2 t3 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF04 t3 t4 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF05 t4 t5 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF06 t5 t6 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF07 t6 t7 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF08 t7 t8 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF09 t8 t9 gnd rppd w=0.5u l=72.9u                        ; as XRF01
XRF10 t9 t10 gnd rppd w=0.5u l=72.9u                       ; as XRF01
XRF11 t10 t11 gnd rppd w=0.5u l=72.9u                      ; as XRF01
XRF12 t11 t12 gnd rppd w=0.5u l=72.9u                      ; as XRF01
XRF13 t12 t13 gnd rppd w=0.5u l=72.9u                      ; as XRF01
XRF14 t13 t14 gnd rppd w=0.5u l=72.9u                      ; as XRF01
XRF15 t14 t15 gnd rppd w=0.5u l=72.9u                      ; as XRF01
XRF16 t15 oo gnd rppd w=0.5u l=32.8u                       ; as XRF00

* ==== equalising resistors R ((p - 7.5)^2 - 0.25)/16 (none at p = 7, 8) ====
XRE00 t0 u0 gnd rppd w=0.5u l=255.7u                       ; 131.2 kohm (56/16 R)
XRE01 t1 u1 gnd rppd w=0.5u l=191.7u                       ; 98.4 kohm (42/16 R)
XRE02 t2 u2 gnd rppd w=0.5u l=136.9u                       ; 70.3 kohm (30/16 R)
XRE03 t3 u3 gnd rppd w=0.5u l=91.2u                        ; 46.9 kohm (20/16 R)
XRE04 t4 u4 gnd rppd w=0.5u l=54.6u                        ; 28.1 kohm (12/16 R)
XRE05 t5 u5 gnd rppd w=0.5u l=27.2u                        ; 14.1 kohm (6/16 R)
XRE06 t6 u6 gnd rppd w=0.5u l=8.9u                         ; 4.7 kohm (2/16 R)
XRE09 t9 u9 gnd rppd w=0.5u l=8.9u                         ; 4.7 kohm (2/16 R)
XRE10 t10 u10 gnd rppd w=0.5u l=27.2u                      ; 14.1 kohm (6/16 R)
XRE11 t11 u11 gnd rppd w=0.5u l=54.6u                      ; 28.1 kohm (12/16 R)
XRE12 t12 u12 gnd rppd w=0.5u l=91.2u                      ; 46.9 kohm (20/16 R)
XRE13 t13 u13 gnd rppd w=0.5u l=136.9u                     ; 70.3 kohm (30/16 R)
XRE14 t14 u14 gnd rppd w=0.5u l=191.7u                     ; 98.4 kohm (42/16 R)
XRE15 t15 u15 gnd rppd w=0.5u l=255.7u                     ; 131.2 kohm (56/16 R)

* ==== fine tree keyed by g3..g0, leaf Q = Gray(p); pMOS wells at tap ====
XFN_fq0_u0 fq0 ng0 u0 gnd sg13_lv_nmos w=1u l=0.13u        ; no DC current; 1/1 um
XFP_fq0_u0 fq0 g0 u0 tap sg13_lv_pmos w=1u l=0.13u         ; one n-well at tap: no body effect; small, for little switching charge
XFN_fq0_u1 fq0 g0 u1 gnd sg13_lv_nmos w=1u l=0.13u         ; as XFN_fq0_u0
XFP_fq0_u1 fq0 ng0 u1 tap sg13_lv_pmos w=1u l=0.13u        ; as XFP_fq0_u0
XFN_fq1_u3 fq1 ng0 u3 gnd sg13_lv_nmos w=1u l=0.13u        ; as XFN_fq0_u0
XFP_fq1_u3 fq1 g0 u3 tap sg13_lv_pmos w=1u l=0.13u         ; as XFP_fq0_u0
XFN_fq1_u2 fq1 g0 u2 gnd sg13_lv_nmos w=1u l=0.13u         ; as XFN_fq0_u0
XFP_fq1_u2 fq1 ng0 u2 tap sg13_lv_pmos w=1u l=0.13u        ; as XFP_fq0_u0
XFN_fq2_t7 fq2 ng0 t7 gnd sg13_lv_nmos w=1u l=0.13u        ; as XFN_fq0_u0
XFP_fq2_t7 fq2 g0 t7 tap sg13_lv_pmos w=1u l=0.13u         ; as XFP_fq0_u0
XFN_fq2_u6 fq2 g0 u6 gnd sg13_lv_nmos w=1u l=0.13u         ; as XFN_fq0_u0
XFP_fq2_u6 fq2 ng0 u6 tap sg13_lv_pmos w=1u l=0.13u        ; as XFP_fq0_u0
XFN_fq3_u4 fq3 ng0 u4 gnd sg13_lv_nmos w=1u l=0.13u        ; as XFN_fq0_u0
XFP_fq3_u4 fq3 g0 u4 tap sg13_lv_pmos w=1u l=0.13u         ; as XFP_fq0_u0
XFN_fq3_u5 fq3 g0 u5 gnd sg13_lv_nmos w=1u l=0.13u         ; as XFN_fq0_u0
XFP_fq3_u5 fq3 ng0 u5 tap sg13_lv_pmos w=1u l=0.13u        ; as XFP_fq0_u0
XFN_fq4_u15 fq4 ng0 u15 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fq4_u15 fq4 g0 u15 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fq4_u14 fq4 g0 u14 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fq4_u14 fq4 ng0 u14 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fq5_u12 fq5 ng0 u12 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fq5_u12 fq5 g0 u12 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fq5_u13 fq5 g0 u13 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fq5_u13 fq5 ng0 u13 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fq6_t8 fq6 ng0 t8 gnd sg13_lv_nmos w=1u l=0.13u        ; as XFN_fq0_u0
XFP_fq6_t8 fq6 g0 t8 tap sg13_lv_pmos w=1u l=0.13u         ; as XFP_fq0_u0
XFN_fq6_u9 fq6 g0 u9 gnd sg13_lv_nmos w=1u l=0.13u         ; as XFN_fq0_u0
XFP_fq6_u9 fq6 ng0 u9 tap sg13_lv_pmos w=1u l=0.13u        ; as XFP_fq0_u0
XFN_fq7_u11 fq7 ng0 u11 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fq7_u11 fq7 g0 u11 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fq7_u10 fq7 g0 u10 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fq7_u10 fq7 ng0 u10 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fh0_fq0 fh0 ng1 fq0 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fh0_fq0 fh0 g1 fq0 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fh0_fq1 fh0 g1 fq1 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fh0_fq1 fh0 ng1 fq1 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fh1_fq2 fh1 ng1 fq2 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fh1_fq2 fh1 g1 fq2 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fh1_fq3 fh1 g1 fq3 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fh1_fq3 fh1 ng1 fq3 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fh2_fq4 fh2 ng1 fq4 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fh2_fq4 fh2 g1 fq4 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fh2_fq5 fh2 g1 fq5 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fh2_fq5 fh2 ng1 fq5 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fh3_fq6 fh3 ng1 fq6 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fh3_fq6 fh3 g1 fq6 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fh3_fq7 fh3 g1 fq7 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fh3_fq7 fh3 ng1 fq7 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fo0_fh0 fo0 ng2 fh0 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fo0_fh0 fo0 g2 fh0 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fo0_fh1 fo0 g2 fh1 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fo0_fh1 fo0 ng2 fh1 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_fo1_fh2 fo1 ng2 fh2 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_fo1_fh2 fo1 g2 fh2 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_fo1_fh3 fo1 g2 fh3 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_fo1_fh3 fo1 ng2 fh3 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0
XFN_tap_fo0 tap ng3 fo0 gnd sg13_lv_nmos w=1u l=0.13u      ; as XFN_fq0_u0
XFP_tap_fo0 tap g3 fo0 tap sg13_lv_pmos w=1u l=0.13u       ; as XFP_fq0_u0
XFN_tap_fo1 tap g3 fo1 gnd sg13_lv_nmos w=1u l=0.13u       ; as XFN_fq0_u0
XFP_tap_fo1 tap ng3 fo1 tap sg13_lv_pmos w=1u l=0.13u      ; as XFP_fq0_u0

* ==== output pole ====
XRO tap vtune gnd rppd w=0.5u l=38.8u                      ; 20 kohm: keeps the tree's switching charge off vtune's node
XCO vtune gnd cap_cmim w=14u l=14u                         ; 0.3 pF with the source's 180-280 kohm: the pole near 2 MHz
.ends dac
