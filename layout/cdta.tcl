# CDTA layout: cds and lgm joined at z, one cell
#
# Run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/cdta.tcl (make layout).
# Writes cdta.mag and cdta_raw.gds; layout/extblock.py then adds the rppd markers (EXTBlock) to make cdta.gds.
#
# Scheme (the architecture's "Layout"): kit devices in rows, bottom to top, NMOS below and PMOS above. Each source
# or drain stripe drops in Metal2 to a Metal3 track segment of its net in the channel above its row, each gate to
# the channel below (a flipped unit the other way round). A net in more than one channel half is joined by one
# Metal4 spine. Segments and spines are only as long as their terminals need; segments that do not overlap share
# a track line, and the nets that the filter feels (`quiet`) take the lines next to their rows; lgm's squaring and
# output diodes strap drain to gate in Metal1 and drop their gate only. Floorplan: lgm's core (pairs, diodes, the
# output cascode, the lead capacitor) on the left over its NMOS and PMOS rows, cds's input loops (cascodes MCGP/MCGN,
# MSP/MSN, RCP/RCN, MPCP/MPCN) to its right, z's devices between; the core row holds only short units, so that the
# spines crossing it are short. A p-tap ring
# encloses the cell with a p-tap bar across each NMOS channel, and the PMOS rows sit in one n-well inside its
# n-tap ring with n-tap bars across its channels, so every device is within the latch-up distance of a tap.

# ---- Device table: one line a device, names as in the schematic (xd = cds, xg = lgm, as in cdta.sch) ----
# kind n/p: w = one finger's width, which must be the schematic's finger width (w / ng: a narrower drawn finger is
#   another device, though LVS, which adds widths, would pass it), l, nf fingers per unit, units = drawn copies
#   (nf units = the schematic's ng m; lgm's matched units, drawn there as instances A, B, ... or 1, 2, ..., are
#   one line; the vbp mirror's eight 1 um instances a line are drawn as two units of four fingers, each finger still
#   a device of its own in the extraction), nets drain gate source (bodies: vss for n, vdd for p). Nets as cdta.sch names them: the loop breaks
#   joined (fbp, fbn, fby, fba, fbo, fbv), lgm's kick pin on cds's hold; inner nets by their block's names.
# kind r (rppd): w, l of one segment, units = segments in series (total l = l units; a chain may run on over
#   rows), nets end_a end_b.
# kind c (cap_cmim): w, l, units 1, nets top bottom (the top plate first, as in the schematic).
# When a device changes, edit its line; when one is added, add a line and place its units in a row below.
set devices {
    {xd.MB0    n  2     1    1  1  ib     ib     vss}
    {xd.MB1    n  1.9   1    1  1  pg     ib     vss}
    {xd.MB2    n  1.9   1    1  1  pz     ib     vss}
    {xd.MB1K   n  1.9   1    1  4  kq     ib     vss}
    {xd.MB2K   n  1.9   1    1  4  kz     ib     vss}
    {xd.MSS    n  1     1    1  1  fba    ib     vss}
    {xd.MVS    n  1     1    1  1  vg     ib     vss}
    {xd.MD     n  4     0.5  1  1  dg     dg     vg}
    {xd.MRS    n  0.6   0.3  1  1  rs     rs     vss}
    {xd.MCGP   n  4.5   0.5  2  4  fbp    dg     p}
    {xd.MCGN   n  4.5   0.5  2  4  fbn    dg     n}
    {xd.MKA2   n  4     0.5  2  4  a      dg     ad}
    {xd.MSP    n  1.5   0.3  1  2  p      fbp    vss}
    {xd.MCP1   n  1.56  0.3  1  1  ad     fbp    vss}
    {xd.MSN    n  1.5   0.3  1  2  n      fbn    vss}
    {xd.MZN    n  1.512 0.3  1  2  y      fbn    vss}
    {xd.MA     n  6     0.5  1  1  ad     fba    vss}
    {xd.MZA    n  6     0.5  1  2  y      fba    vss}
    {xd.MK     n  6     0.5  2  1  z      fby    y}
    {xd.MNRD   n  1     3    1  1  rd     rd     vss}
    {xd.MNRO   n  1     3    1  1  fby    rd     vss}
    {xd.MFA    n  5     0.5  4  1  fd     a      fba}
    {xd.MSW3   n  1     0.13 1  1  ib     enb    vss}
    {xd.MSW4   n  1     0.13 1  1  dg     enb    vss}
    {xd.MSW5   n  1     0.13 1  1  fbp    enb    vss}
    {xd.MSW6   n  1     0.13 1  1  fbn    enb    vss}
    {xd.MSW7   n  1     0.13 1  1  a      enb    vss}
    {xd.MSW8   n  1     0.13 1  1  fby    enb    vss}
    {xd.MSW9   n  1     0.13 1  1  fba    enb    vss}
    {xd.MSW12  n  1     0.13 1  1  n      enb    vss}
    {xd.MSW13  n  1     0.13 1  1  z      enb    vss}
    {xd.MSW14  n  1     0.13 1  1  y      enb    vss}
    {xd.MSW15  n  1     0.13 1  1  ad     enb    vss}
    {xd.MSW16  n  1     0.13 1  1  tl     enb    vss}
    {xd.MSW17  n  1     0.13 1  1  rd     enb    vss}
    {xd.MSW18  n  1     0.13 1  1  fd     enb    vss}
    {xd.MSW19  n  1     0.13 1  1  kq     enb    vss}
    {xd.MSW21  n  1     0.13 1  1  kz     enb    vss}
    {xd.MSK1   n  2     0.13 1  1  pg     hold   kq}
    {xd.MSK3   n  1     0.13 1  1  vdd    kick   dg}
    {xd.MSK4   n  2     0.13 1  1  pz     hold   kz}
    {xd.MSK10  n  1     0.13 1  1  kzg    hold   pz}
    {xd.MNW1   n  1     0.13 1  1  wt     kick   vss}
    {xd.MNW2   n  1     0.13 1  1  wt     enb    vss}
    {xd.MNN1   n  0.5   0.13 1  1  hn     wt     vss}
    {xd.MNN2   n  0.5   0.13 1  1  hn     enb    vss}
    {xd.MNI    n  1     0.13 1  1  holdb  hn     vss}
    {xd.MNO    n  0.5   0.13 1  1  hold   holdb  vss}
    {xd.MPR    p  3     1    1  1  pg     pg     vdd}
    {xd.MPD    p  1.6   1    1  1  dg     pg     vdd}
    {xd.MPCP   p  9     2    1  3  fbp    pg     vdd}
    {xd.MPCN   p  9     2    1  3  fbn    pg     vdd}
    {xd.MPA    p  10    2    3  1  a      pg     vdd}
    {xd.MPY    p  7.2   1    2  1  y      pg     vdd}
    {xd.MPT    p  4.5   1    1  1  tl     pg     vdd}
    {xd.MPVR   p  4.5   1    1  1  rs     pg     vdd}
    {xd.MPRK   p  3     1    1  4  kr     pg     vdd}
    {xd.MPW    p  1     2    1  1  wt     enb    vdd}
    {xd.MPZR   p  12    4.5  1  1  pz     pz     vdd}
    {xd.MPZ    p  5     4.5  3  4  z      pz     vdd}
    {xd.MPZRK  p  12    4.5  1  4  kzr    kzg    vdd}
    {xd.MPRY   p  4     1    1  1  fby    y      tl}
    {xd.MPRV   p  4     1    1  1  rd     n      tl}
    {xd.MSW1   p  1     0.13 1  1  pg     en     vdd}
    {xd.MSW2   p  1     0.13 1  1  pz     en     vdd}
    {xd.MSW10  p  1     0.13 1  1  fd     enb    vdd}
    {xd.MSW20  p  1     0.13 1  1  kr     en     vdd}
    {xd.MSW22  p  1     0.13 1  1  kzg    hold   vdd}
    {xd.MSW23  p  1     0.13 1  1  kzr    hold   vdd}
    {xd.MSK2   p  4     0.13 1  1  pg     holdb  kr}
    {xd.MSK5   p  4     0.13 1  1  pz     holdb  kzr}
    {xd.MPN1   p  2     0.13 1  1  hm     enb    vdd}
    {xd.MPN2   p  2     0.13 1  1  hn     wt     hm}
    {xd.MPI    p  2     0.13 1  1  holdb  hn     vdd}
    {xd.MPO    p  1     0.13 1  1  hold   holdb  vdd}
    {xd.RV1    r  1     51   1  4  rs     vg}
    {xd.RV2    r  1     45.25 1 4  vg     vss}
    {xd.RCP    r  1     20   1  1  fbp    cpp}
    {xd.RCN    r  1     20   1  1  fbn    cpn}
    {xd.CCP    c  10    10   1  1  cpp    vss}
    {xd.CCN    c  10    10   1  1  cpn    vss}
    {xd.CDG    c  12    12   1  1  dg     vss}
    {xd.CSA    c  8     8    1  1  a      fba}
    {xd.CY     c  6.8   6.8  1  1  fby    vss}
    {xd.CW     c  15    15   1  1  wt     vss}
    {xg.MNBB   n  4     1    1  4  ibb    ibb    vss}
    {xg.MTA    n  4     1    1  4  ta     ibb    vss}
    {xg.MTB    n  4     1    1  8  tb     ibb    vss}
    {xg.MT3    n  4     1    1  4  t3     ibb    vss}
    {xg.MNP    n  4     1    1  4  np     ibb    vss}
    {xg.MNPC   n  4     1    1  1  vbp    zref   np}
    {xg.MNBR   n  4     2    1  2  ibr    ibr    vss}
    {xg.MNR    n  4     2    1  1  vbpr   ibr    vss}
    {xg.MZD    n  3     1    1  1  zref   zref   zt}
    {xg.MA1    n  1     1    1  2  a1     z      ta}
    {xg.MA2    n  1     1    1  2  a2     zref   ta}
    {xg.MR1    n  0.76  1    1  2  a1     a1     sr}
    {xg.MR2    n  0.76  1    1  2  a2     a2     sr}
    {xg.MRR    n  0.76  1    1  2  ar     ar     srr}
    {xg.MC     n  5     1    1  1  sr     sr     vss}
    {xg.MCR    n  2.5   1    1  1  srr    srr    vss}
    {xg.MB1    n  0.6   0.5  1  2  db1    a2     tb}
    {xg.MB2    n  0.6   0.5  1  2  db2    a1     tb}
    {xg.MB3    n  0.6   0.5  1  2  db3    ar     t3}
    {xg.MOC    n  10    1    1  2  db1    db1    fbo}
    {xg.MOCR   n  10    1    1  2  db2    db2    dm2}
    {xg.MOC3   n  10    1    1  2  db3    db3    f3}
    {xg.MO     n  1.5   0.4  1  2  so     fbo    vss}
    {xg.MX1    n  1.5   0.4  1  6  s1     fbo    vss}
    {xg.MX2    n  1.5   0.4  1  6  s2     fbo    vss}
    {xg.MX3    n  1.5   0.4  1  6  s3     fbo    vss}
    {xg.MOR    n  1.5   0.4  1  2  dm2    dm2    vss}
    {xg.MO3    n  1.5   0.4  1  2  f3     f3     vss}
    {xg.MXD    n  1.5   0.4  1  2  sd     f3     vss}
    {xg.MOK    n  10    1    1  1  fbo    fbv    so}
    {xg.MXK1   n  10    1    1  3  x1     fbv    s1}
    {xg.MXK2   n  10    1    1  3  x2     fbv    s2}
    {xg.MXK3   n  10    1    1  3  x3     fbv    s3}
    {xg.MXDK   n  10    1    1  1  vbx    db3    sd}
    {xg.MVC    n  5     1    1  1  fbv    fbv    vm}
    {xg.MVB    n  0.8   1    1  1  vm     fbv    vss}
    {xg.MCZ    n  10    10   1  1  vss    zref   vss}
    {xg.MDN1   n  0.5   0.13 1  1  ibb    enb    vss}
    {xg.MDN2   n  0.5   0.13 1  1  ibr    enb    vss}
    {xg.MDN3   n  0.3   0.13 1  1  zref   enb    vss}
    {xg.MDN4   n  0.3   0.13 1  1  a1     enb    vss}
    {xg.MDN5   n  0.3   0.13 1  1  a2     enb    vss}
    {xg.MDN6   n  0.3   0.13 1  1  fbo    enb    vss}
    {xg.MDN7   n  0.3   0.13 1  1  fbv    enb    vss}
    {xg.MDT1   n  0.3   0.13 1  1  z      enb    vss}
    {xg.MDT2   n  0.3   0.13 1  1  tb     enb    vss}
    {xg.MDT3   n  0.3   0.13 1  1  np     enb    vss}
    {xg.MDT4   n  0.3   0.13 1  1  sr     enb    vss}
    {xg.MDT5   n  0.3   0.13 1  1  so     enb    vss}
    {xg.MDT6   n  0.3   0.13 1  1  db1    enb    vss}
    {xg.MDT7   n  0.3   0.13 1  1  db2    enb    vss}
    {xg.MDT8   n  0.3   0.13 1  1  dm2    enb    vss}
    {xg.MDT9   n  0.3   0.13 1  1  vm     enb    vss}
    {xg.MDT10  n  0.3   0.13 1  1  s1     enb    vss}
    {xg.MDT11  n  0.3   0.13 1  1  s2     enb    vss}
    {xg.MDT12  n  0.3   0.13 1  1  s3     enb    vss}
    {xg.MDT13  n  0.3   0.13 1  1  db3    enb    vss}
    {xg.MDT14  n  0.3   0.13 1  1  t3     enb    vss}
    {xg.MDT15  n  0.3   0.13 1  1  f3     enb    vss}
    {xg.MDT16  n  0.3   0.13 1  1  sd     enb    vss}
    {xg.MDT17  n  0.3   0.13 1  1  ar     enb    vss}
    {xg.MDT18  n  0.3   0.13 1  1  srr    enb    vss}
    {xg.MKN    n  0.5   0.13 1  1  kickb  hold   vss}
    {xg.MSN1   n  2     0.13 1  1  z      hold   zref}
    {xg.MSK    n  20    0.13 1  1  zk     hold   vss}
    {xg.MPBP   p  1     0.5  2  2  vbp    vbp    vdd}
    {xg.MPA1   p  1.03  0.5  1  2  a1     vbp    vdd}
    {xg.MPA2   p  1.03  0.5  1  2  a2     vbp    vdd}
    {xg.MPB1   p  1     0.5  4  2  db1    vbp    vdd}
    {xg.MPB2   p  1     0.5  4  2  db2    vbp    vdd}
    {xg.MPB3   p  1     0.5  4  2  db3    vbp    vdd}
    {xg.MPVC   p  1     0.5  1  2  fbv    vbp    vdd}
    {xg.MPX1   p  1.97  1    1  9  x1     vbx    vdd}
    {xg.MPX2   p  1.97  1    1  9  x2     vbx    vdd}
    {xg.MPX3   p  1.97  1    1  9  x3     vbx    vdd}
    {xg.MPXD   p  2     1    1  3  vbx    vbx    vdd}
    {xg.MPZ    p  4     2    1  2  zref   vbpr   vdd}
    {xg.MPBR   p  4     2    1  1  vbpr   vbpr   vdd}
    {xg.MPR1   p  4.8   2    1  1  a1     vbpr   vdd}
    {xg.MPR2   p  4.8   2    1  1  a2     vbpr   vdd}
    {xg.MPRR   p  4.8   2    1  1  ar     vbpr   vdd}
    {xg.MPF1   p  2     2    1  1  db1    vbpr   vdd}
    {xg.MPF2   p  2     2    1  1  db2    vbpr   vdd}
    {xg.MPF3   p  2     2    1  1  db3    vbpr   vdd}
    {xg.MDP1   p  0.5   0.13 1  1  vbp    en     vdd}
    {xg.MDP2   p  0.5   0.13 1  1  vbpr   en     vdd}
    {xg.MDP3   p  0.5   0.13 1  1  vbx    en     vdd}
    {xg.MKP    p  1     0.13 1  1  kickb  hold   vdd}
    {xg.MSP1   p  2     0.13 1  1  zref   kickb  z}
    {xg.MPK    p  5     0.5  1  1  zref   kickb  vdd}
    {xg.RZ     r  0.5   33   1  2  zt     vss}
    {xg.RZK    r  0.5   5.25 1  1  zref   zk}
    {xg.CFF    c  10.5  10.5 1  1  z      a2}
}

# ---- Rows, bottom to top: each a list of units by device name, left to right (a device's name once for each
# of its units), "^" after a name flips that unit (gate contacts on top: its gate drops up, its sources and drains
# down), "d" is a dummy, a copy of the nearest MOS unit with every terminal on the rail. A row that begins with
# "top" has its units' tops level (their upward terminals), else their bottoms; "@x" starts the next unit at x um
# or later, so that a column lines up over rows. Matched groups with two or more units each are in common-centroid
# order (ABBA, mirror-symmetric, or the least centroid error a row allows); single-finger pairs sit side by side.
set rows {
    {xd.RV1 xd.RV1}
    {xd.RV1 xd.RV1}
    {xd.RV2 xg.RZ xd.RV2}
    {xd.RV2 xg.RZ xd.RV2}
    {xd.CW^ xd.CSA^ @40 xg.MSK @55 xd.CCP^ xd.CCN^ xd.CDG^}
    {d xg.MTB xg.MTA xg.MT3 xg.MNBB xg.MTB xg.MNP xg.MTB xg.MTA xg.MT3 xg.MNBB xg.MTB xg.MNP xg.MNP xg.MTB xg.MNBB
     xg.MT3 xg.MTA xg.MTB xg.MNP xg.MTB xg.MNBB xg.MT3 xg.MTA xg.MTB d
     d xg.MNBR xg.MNR xg.MNBR d xd.MSS xd.MB1K xd.MB2K xd.MB2K xd.MB1K xd.MB1 xd.MB0 xd.MB2 xd.MB1K xd.MB2K xd.MB2K xd.MB1K xd.MVS d}
    {@32 d xg.MDT5 @34 xd.MSK3 @35 xg.MDT12 @36 xg.MDT10 @38 xg.MDT14 @38 xg.MDT8 @39 xg.MDT18 @39 xg.MDT4 @40
     xg.MDT15 @40 xg.MDT11 @41 xg.MDT16 @42 xd.MNI @42 xd.MNO @42 xd.MNN1 @42 xd.MNN2 @43 xg.MDT17 @49 xg.MDT2 @51
     xg.MDN7 @53 xg.MDN1 @57 xg.MKN @57 xg.MDT3 @58 xd.MNW1 @58 xd.MNW2 @59 xd.MSW18 @64 xd.MSK10 @66 xg.MDN2 @70
     xd.MSK1 @71 xg.MDT9 @73 xd.MSW9 @76 xd.MSW19 @78 xd.MSW4 @80 xd.MSW16 @85 xd.MSW3 @87 xd.MSK4 @87 xd.MSW21 @89
     xd.MSW14 @91 xd.MSW7 @93 xd.MSW12 @99 xd.MSW15 @111 xd.MSW17 d}
    {top d xg.MDN6 xg.MXD^ xg.MO3^ xg.MOR^ xg.MX1^ xg.MX2^ xg.MX3^ xg.MO^ xg.MX1^ xg.MX2^ xg.MX3^ xg.MX1^ xg.MX2^ xg.MX3^
     xg.MX3^ xg.MX2^ xg.MX1^ xg.MX3^ xg.MX2^ xg.MX1^ xg.MO^ xg.MX3^ xg.MX2^ xg.MX1^ xg.MOR^ xg.MO3^ xg.MXD^ d
     xg.MC xg.MCR d xg.MVB xg.MVC d xg.MCZ^ xg.RZK d xd.MFA d}
    {top d xg.MOC3^ xg.MOCR^ xg.MOC^ xg.MOC^ xg.MOCR^ xg.MOC3^ d xg.MXDK^ xg.MXK1^ xg.MXK2^ xg.MXK3^ xg.MXK2^
     xg.MXK3^ xg.MOK^ xg.MXK1^ xg.MXK3^ xg.MXK1^ xg.MXK2^ d xg.CFF^ xg.MZD^ xg.MNPC^
     d xd.MKA2 xd.MCGP xd.MCGN xd.MKA2 xd.MCGP xd.MCGN xd.MD xd.MCGN xd.MCGP xd.MKA2 xd.MCGN xd.MCGP xd.MKA2 d
     xd.MK d xd.CY^ xd.MSW8 xd.MNRO xd.MNRD xd.MRS d xd.MZA xd.MA xd.MZA d}
    {d xg.MDT6^ xg.MDT7^ xg.MDT13^ d xg.MB3^ xg.MB2^ xg.MB1^ xg.MB1^ xg.MB2^ xg.MB3^ d xg.MRR^ xg.MR1^ xg.MR2^ xg.MR2^
     xg.MR1^ xg.MRR^ d xg.MDN4^ xg.MDN5^ d xg.MA1^ xg.MA2^ xg.MA2^ xg.MA1^ d xg.MDN3 d xg.MSN1 xg.MDT1 xd.MSW13
     @62 xd.MSW5 xd.MSW6 d xd.MSP^ xd.MCP1^ xd.MSP^ d d xd.MSN^ xd.MZN^ xd.MZN^ xd.MSN^ d xd.RCP xd.RCN}
    {d xg.MPF3^ xg.MPF1^ xg.MPZ^ xg.MPR1^ xg.MPA1^ xg.MPA2^ xg.MPBR^ xg.MPA2^ xg.MPA1^ xg.MPR2^ xg.MPZ^ xg.MPF2^
     xg.MPRR^ d xg.MSP1^ xg.MPK^ xd.MPZ^ xd.MPZ^ xd.MPZR^ xd.MPZ^ xd.MPZ^ d}
    {d xg.MPVC^ xg.MPBP^ xg.MPB3^ xg.MPB2^ xg.MPB1^ xg.MPB1^ xg.MPB2^ xg.MPB3^ xg.MPBP^ xg.MPVC^ d
     d xd.MPCP^ xd.MPCN^ xd.MPCN^ xd.MPCP^ xd.MPCP^ xd.MPCN^ d xd.MPY^ d xd.MPRY^ xd.MPRV^ d xd.MPA^ d}
    {d xg.MDP1 xg.MDP2 xg.MDP3 xd.MSW1 xd.MSW2 xd.MSW10 xd.MSW20 xd.MSW22 xd.MSW23 xd.MSK2 xd.MSK5 xd.MPN1 xd.MPN2
     xd.MPI xd.MPO xg.MKP d @64 d xd.MPR^ xd.MPD^ xd.MPT^ xd.MPVR^ xd.MPW^ xd.MPRK^ xd.MPRK^ xd.MPRK^ xd.MPRK^ d
     xd.MPZRK^ xd.MPZRK^ xd.MPZRK^ xd.MPZRK^ d}
    {d xg.MPXD xg.MPX1 xg.MPX2 xg.MPX3 xg.MPX3 xg.MPX2 xg.MPX1 xg.MPX1 xg.MPX2 xg.MPX3 xg.MPX3 xg.MPX2 xg.MPX1
     xg.MPX1 xg.MPX2 xg.MPX3 xg.MPX3 xg.MPX2 xg.MPX1 xg.MPX1 xg.MPX2 xg.MPX3 xg.MPX3 xg.MPX2 xg.MPX1 xg.MPX1
     xg.MPX2 xg.MPX3 xg.MPXD xg.MPXD d}
}

# The cell's ports, in the order of cdta.sch.
set ports {p n z x1 x2 x3 ib ibb ibr en enb kick vdd vss}

# ---- Rules used (um): wires 0.22 wide over 0.2 via areas, Metal2-4 space 0.21, vias 0.055 from wire ends ----
set G 200.0                     ;# internal units per um (5 nm grid)
proc i {um} {global G; return [expr {int(round($um * $G))}]}
set TW   [i 0.22]               ;# track, drop and spine width
set E    [i 0.15]               ;# a wire's end past its last via's centre (0.055 endcap)
set TP   [i 0.44]               ;# track and spine pitch
set VS   [i 0.20]               ;# via size (Via1 to Via4)
set GAP  [i 0.50]               ;# space between units in a row
set CTS  [i 1.90]               ;# a cap unit's terminal side: below its plate, or above if flipped
set CGAP [i 0.40]               ;# row edge to its first track
set MID  [i 1.20]               ;# between the two halves of a channel (holds the tap bar)
set RM   [i 1.60]               ;# rows to the rings

units internal
load cdta

# ---- Helpers ----
proc box4 {x0 y0 x1 y1} {box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]}
proc rect {layer x0 y0 x1 y1} {box4 $x0 $y0 $x1 $y1; paint $layer}
# a via cut area (0.2 um square) alone, where both wires already pass 0.15 beyond its centre
proc cut {v x y} {
    global VS
    set s [expr {$VS / 2}]
    rect $v [expr {$x-$s}] [expr {$y-$s}] [expr {$x+$s}] [expr {$y+$s}]
}
# a via with both metals round it as pads 0.3 wide and len tall (0.3 x 0.5 meets the least metal area)
proc via {v lo hi x y {len 0}} {
    if {$len == 0} {set len [i 0.3]}
    set h [i 0.15]; set hl [expr {$len / 2}]
    rect $lo [expr {$x-$h}] [expr {$y-$hl}] [expr {$x+$h}] [expr {$y+$hl}]
    rect $hi [expr {$x-$h}] [expr {$y-$hl}] [expr {$x+$h}] [expr {$y+$hl}]
    cut $v $x $y
}

# Read a generated cell's .mag: rectangles by layer and labels, in internal units.
proc readmag {name} {
    set f [open $name.mag]; set txt [read $f]; close $f
    set sc 2; set layer ""; set rects {}; set labels {}
    foreach line [split $txt "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set sc [expr {2 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            lappend rects [list $layer [expr {$x0*$sc}] [expr {$y0*$sc}] [expr {$x1*$sc}] [expr {$y1*$sc}]]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> ly x0 y0 x1 y1 t]} {
            lappend labels [list $t $ly [expr {$x0*$sc}] [expr {$y0*$sc}]]
        }
    }
    return [list $rects $labels]
}
proc bbox {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {lassign $r l a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]; set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]}
    return [list $x0 $y0 $x1 $y1]
}
# the rectangle of layer ly that holds the point (x, y)
proc under {rects ly x y} {
    foreach r $rects {lassign $r l a b c d
        if {$l eq $ly && $a <= $x && $x <= $c && $b <= $y && $y <= $d} {return [list $a $b $c $d]}}
    error "no $ly under $x $y"
}

# Make (once) the kit cell of a unit and return {cell bbox terminals orient}, in the cell's own coordinates as
# placed. A terminal is {role x y dir}: the point where its Metal2 drop starts, going up or down. A flipped unit
# ("^" in a row) has its gate contacts on top, so that its gate drops up and its sources and drains down.
array set made {}
proc unit {kind w l nf flip} {
    global made CTS
    set key "$kind $w $l $nf $flip"
    if {[info exists made($key)]} {return $made($key)}
    set up [expr {$flip ? "down" : "up"}]; set dn [expr {$flip ? "up" : "down"}]
    set sg [expr {$flip ? -1 : 1}]
    # a cap's terminals are on one side: below it, or above if flipped
    if {$kind eq "c"} {set up [expr {$flip ? "up" : "down"}]; set sg [expr {$flip ? 1 : -1}]}
    switch $kind {
        n - p {
            set dev [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            # no generator vias (they would block the drops), gate contacts on one side, one gate bar
            set c [magic::gencell_makecell sg13g2::$dev w $w l $l nf $nf m 1 viasrc 0 viadrn 0 viagate 0 \
                       topc $flip botc [expr {!$flip}] conn_gates [expr {$nf > 1}] guard 0]
        }
        r {set c [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]}
        c {set c [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]}
    }
    writeall force $c
    lassign [readmag $c] rects labels
    set terms {}
    switch $kind {
        n - p {
            lassign [bbox $rects] x0 y0 x1 y1
            set dc [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
            # source/drain stripes from the left: drain, source, drain, ... (the kit labels only some of them);
            # each drops from 0.15 past its contact's end
            set ends [dict create]
            foreach r $rects {lassign $r ly a b cc d
                if {$ly eq $dc} {set x [expr {($a + $cc) / 2}]; set e [expr {$flip ? $b : $d}]
                    dict set ends $x [expr {[dict exists $ends $x] ? ($flip ? min($e, [dict get $ends $x]) : max($e, [dict get $ends $x])) : $e}]}}
            # a drain stripe also carries a Metal1 strap to its nearest gate contact, drawn only where the unit is
            # diode-connected (unit_extras): it spans the stripe's Metal1 and the contact, across the gap between
            set pcs {}
            foreach r $rects {lassign $r ly a b cc d; if {$ly eq "polycont"} {lappend pcs [list $a $b $cc $d]}}
            set k 0
            foreach x [lsort -integer [dict keys $ends]] {
                set t [list [expr {$k % 2 ? "S" : "D"}] $x [expr {[dict get $ends $x] + $sg * [i 0.15]}] $up]
                if {$k % 2 == 0 && [llength $pcs]} {
                    set sx0 1e9; set sx1 -1e9; set sy0 1e9; set sy1 -1e9
                    foreach r $rects {lassign $r ly a b cc d
                        if {$ly eq $dc && ($a + $cc) / 2 == $x} {
                            set sx0 [expr {min($sx0,$a)}]; set sx1 [expr {max($sx1,$cc)}]
                            set sy0 [expr {min($sy0,$b)}]; set sy1 [expr {max($sy1,$d)}]}}
                    set pc [lindex [lsort -real -index 0 [lmap q $pcs {list [expr {abs(([lindex $q 0] + [lindex $q 2]) / 2 - $x)}] {*}$q}]] 0]
                    lassign $pc - pa pb pcc pd
                    set m [i 0.05]
                    if {($pa + $pcc) / 2 > $x} {set xa [expr {$sx0 - $m}]; set xb [expr {$pa + 2 * $m}]
                    } else {set xa [expr {$pcc - 2 * $m}]; set xb [expr {$sx1 + $m}]}
                    if {$flip} {set ya [expr {$sy1 - 2 * $m}]; set yb $pd} else {set ya $pb; set yb [expr {$sy0 + 2 * $m}]}
                    lappend t [list $xa $ya $xb $yb]
                }
                lappend terms $t
                incr k
            }
            # one gate drop, from the middle finger's contact (the gate bar joins the others)
            set gates {}
            foreach lab $labels {lassign $lab t ly x y
                if {[string index $t 0] eq "G"} {lassign [under $rects polycont $x $y] a b cc d
                    lappend gates [list $x [expr {$flip ? $d : $b}]]}
            }
            lassign [lindex [lsort -integer -index 0 $gates] [expr {[llength $gates] / 2}]] gx gy
            lappend terms [list G $gx [expr {$gy - $sg * [i 0.20]}] $dn]
            if {$flip} {set bb [list $x0 [expr {$y0 - [i 0.10]}] $x1 [expr {$gy + [i 0.35]}]]
            } else {set bb [list $x0 [expr {$gy - [i 0.35]}] $x1 [expr {$y1 + [i 0.10]}]]}
            set orient 0
        }
        r {
            # laid on its side (90: x' = y, y' = -x): R1 ends on the right, R2 on the left; both drop the same way
            lassign [bbox $rects] x0 y0 x1 y1
            set bb [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]
            foreach lab $labels {lassign $lab t ly x y
                lappend terms [list [expr {$t eq "R1" ? "A" : "B"}] $y [expr {-$x}] $up]}
            set orient 90
        }
        c {
            # both plates reach their via stacks on one side (below, or above if flipped): the bottom plate
            # (Metal5) through a tab, the top plate through a TopMetal1 strap and a TopVia1 onto a Metal5 pad
            # 0.6 clear of the plate (unit_extras)
            lassign [bbox $rects] x0 y0 x1 y1
            set e [expr {$flip ? $y1 : $y0}]
            lappend terms [list T [i 1.2] [expr {$e + $sg * [i 1.10]}] $up] [list B [i -1.2] [expr {$e + $sg * [i 0.70]}] $up]
            set bb [expr {$flip ? [list $x0 $y0 $x1 [expr {$y1 + $CTS}]] : [list $x0 [expr {$y0 - $CTS}] $x1 $y1]}]
            set orient 0
        }
    }
    set made($key) [list $c $bb $terms $orient]
    return $made($key)
}

# Draw what a placed unit needs beyond the kit cell: a Metal1 pad and Via1 on each MOS terminal, the stacks of a
# cap. Metal pads on stacks are 0.3 x 0.5 (least area 0.144 um2).
proc unit_extras {kind x y terms {diode 0}} {
    global VS
    set s [expr {$VS / 2}]
    foreach t $terms {lassign $t role tx ty dir strap
        set X [expr {$x + $tx}]; set Y [expr {$y + $ty}]
        set sg [expr {$dir eq "up" ? 1 : -1}]
        if {$diode && $role eq "D"} {
            # a diode's drain: strapped to its gate contact in Metal1, no drop of its own
            lassign $strap a b c d
            rect m1 [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
            continue
        }
        if {$kind eq "n" || $kind eq "p"} {
            # the pad reaches back to its contact: 0.25 for a stripe, 0.36 for a gate contact
            set back [expr {$role eq "G" ? [i 0.36] : [i 0.25]}]
            rect m1 [expr {$X-[i 0.13]}] [expr {$Y - $sg*$back}] [expr {$X+[i 0.13]}] [expr {$Y + $sg*[i 0.15]}]
            rect m2 [expr {$X-[i 0.15]}] [expr {$Y-[i 0.15]}] [expr {$X+[i 0.15]}] [expr {$Y+[i 0.15]}]
            rect via1 [expr {$X-$s}] [expr {$Y-$s}] [expr {$X+$s}] [expr {$Y+$s}]
        } elseif {$kind eq "c"} {
            if {$role eq "T"} {
                # TopMetal1 strap from the plate's centre past a TopVia1 on its own Metal5 pad
                rect m6 [expr {$X-[i 0.82]}] $y [expr {$X+[i 0.82]}] [expr {$Y + $sg*[i 0.75]}]
                rect m5 [expr {$X-[i 0.50]}] [expr {$Y-[i 0.50]}] [expr {$X+[i 0.50]}] [expr {$Y+[i 0.50]}]
                rect via5 [expr {$X-[i 0.31]}] [expr {$Y-[i 0.31]}] [expr {$X+[i 0.31]}] [expr {$Y+[i 0.31]}]
            } else {
                # a Metal5 tab from the bottom plate
                rect m5 [expr {$X-[i 0.50]}] [expr {$Y + $sg*[i 0.30]}] [expr {$X+[i 0.50]}] [expr {$Y - $sg*[i 1.0]}]
            }
            via via4 m4 m5 $X $Y [i 0.5]
            via via3 m3 m4 $X $Y [i 0.5]
            via via2 m2 m3 $X $Y [i 0.5]
        }
    }
}

# ---- Units: check the table against the rows, then make every kit cell ----
array set dev {}
foreach d $devices {set dev([lindex $d 0]) [lrange $d 1 end]}
array set count {}
foreach row $rows {foreach u $row {set u [string trimright $u "^"]; if {$u ni {d top} && [string index $u 0] ne "@"} {incr count($u)}}}
foreach name [array names dev] {
    set want [lindex $dev($name) 4]
    if {![info exists count($name)] || $count($name) != $want} {
        error "$name: [expr {[info exists count($name)] ? $count($name) : 0}] units placed, the table has $want"
    }
}
foreach name [array names count] {if {![info exists dev($name)]} {error "$name is placed but not in the table"}}

# Resolve each row into units {name kind cell bb terms orient nets}; dummies copy a neighbouring MOS unit.
set rowunits {}
set ri 0
foreach row $rows {
    set align($ri) [expr {[lindex $row 0] eq "top" ? "top" : "bottom"}]
    if {$align($ri) eq "top"} {set row [lrange $row 1 end]}
    incr ri
    set list {}
    set n [llength $row]
    for {set k 0} {$k < $n} {incr k} {
        set name [lindex $row $k]
        if {[string index $name 0] eq "@"} {lappend list [list @ [string range $name 1 end]]; continue}
        set flip [string match "*^" $name]; set name [string trimright $name "^"]
        if {$name eq "d"} {
            # the nearest MOS unit, before it or else after it
            set nb ""
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                set c [string trimright [lindex $row $j] "^"]
                if {$nb eq "" && $c ne "" && $c ne "d" && [string index $c 0] ne "@" && [lindex $dev($c) 0] in {n p}} {set nb $c}
            }
            lassign $dev($nb) kind w l
            set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
            set nets [list $rail $rail $rail]; set nf 1; set name "dummy"
        } else {
            lassign $dev($name) kind w l nf units
            set nets [lrange $dev($name) 5 end]
        }
        lassign [unit $kind $w $l $nf $flip] cell bb terms orient
        lappend list [list $name $kind $cell $bb $terms $orient $nets]
    }
    lappend rowunits $list
}

# Net of a terminal role for a unit kind; for resistor chains the segment's own ends.
proc termnet {kind role nets seg nseg name} {
    switch $kind {
        n - p {return [lindex $nets [dict get {D 0 G 1 S 2} $role]]}
        c     {return [lindex $nets [expr {$role eq "T" ? 0 : 1}]]}
        r {
            # segment k (0..nseg-1) runs from node k to node k+1, left to right; nodes 0 and nseg are the ends
            set k [expr {$role eq "B" ? $seg : $seg + 1}]
            if {$k == 0} {return [lindex $nets 0]}
            if {$k == $nseg} {return [lindex $nets 1]}
            return "$name.$k"
        }
    }
}

# ---- Place rows in x, and gather each row's terminals ----
# Diodes whose drain is strapped to the gate: lgm's squaring diodes (a1, a2, ar) and output diodes (db1, db2, db3),
# so that each of those nets needs no track on the diode's drain side. The other diodes keep both drops: the wiring
# of f3, dm2, pz and dg lowers the filter's Q (it offsets the lag of the nets above) and is kept.
set strapped {a1 a2 ar db1 db2 db3}
set rowx {}
set width 0
set r 0
# a resistor's segments are numbered over the whole cell, so that its chain may run on over rows
array set rseg {}
foreach list $rowunits {
    set x 0; set placed {}
    foreach u $list {
        lassign $u name kind cell bb terms orient nets
        # "@x": the next unit starts at x um or later (a column edge)
        if {$name eq "@"} {set x [expr {max($x, [i $kind])}]; continue}
        lassign $bb bx0 by0 bx1 by1
        if {$kind eq "r" && $x > 0} {set x [expr {$x - $GAP + [i 1.0]}]}
        set ox [expr {$x - $bx0}]
        if {$kind eq "r"} {
            if {![info exists rseg($name)]} {set rseg($name) 0}
            set seg $rseg($name); incr rseg($name)
            set nseg [lindex $dev($name) 4]
        } else {set seg 0; set nseg 1}
        set tl {}
        # a diode-connected MOS unit of lgm's core (drain on its gate's net, one of `strapped`) drops its gate only
        set diode [expr {$kind in {n p} && [lindex $nets 0] eq [lindex $nets 1] && [lindex $nets 0] in $strapped}]
        foreach t $terms {lassign $t role tx ty dir
            if {$diode && $role eq "D"} continue
            set net [termnet $kind $role $nets $seg $nseg $name]
            lappend tl [list $net [expr {$ox + $tx}] $ty $dir]
        }
        lappend placed [list $name $kind $cell $bb $terms $orient $ox $tl $diode]
        set x [expr {$x + $bx1 - $bx0 + ($kind eq "r" ? [i 1.0] : $GAP)}]
    }
    set width [expr {max($width, $x - $GAP)}]
    puts "row $r: [format %.1f [expr {($x - $GAP) / $G}]] um"
    lappend rowx $placed
    incr r
}

# ---- Channels: channel k lies below row k (k = 0..nrows). Its lower half (index 3k) takes the drops that go up
# from row k-1, its upper half (3k+1) those that go down from row k; row k itself is index 3k+2. In a half, a net
# has one track segment over the span of its drops (and of its spine); segments that do not overlap share a track
# line, and the nets in `quiet` take the lines next to the row first, so that their drops are short.
set quiet {a1 db1 a2 fbo db3 fby fbp fbn z db2 y a fba ad p n zref fbv ta tb}
set nrows [llength $rowx]
proc rowkind {placed} {
    set k ""
    foreach u $placed {set t [lindex $u 1]; if {$t eq "p"} {return p}; if {$t eq "n"} {set k n}}
    return [expr {$k eq "" ? "x" : $k}]
}
set pr {}
for {set r 0} {$r < $nrows} {incr r} {if {[rowkind [lindex $rowx $r]] eq "p"} {lappend pr $r}}
set x0 [expr {-$RM}]; set x1 [expr {$width + $RM}]
set pring [expr {$x0 - [i 0.3]}]; set nx0 [expr {$x0 + [i 1.2]}]; set nx1 [expr {$x1 - [i 1.2]}]
# halves inside the n-well: from the upper half of the channel below the first PMOS row to the lower half of the
# channel above the last
set nwh0 [expr {3 * [lindex $pr 0] + 1}]; set nwh1 [expr {3 * ([lindex $pr end] + 1)}]

array set span {}
proc grow {key x} {
    global span
    if {![info exists span($key)]} {set span($key) [list $x $x]}
    lassign $span($key) a b
    set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
for {set r 0} {$r < $nrows} {incr r} {
    foreach u [lindex $rowx $r] {
        foreach t [lindex $u 7] {lassign $t net x ty dir
            set hf [expr {$dir eq "up" ? 3 * ($r + 1) : 3 * $r + 1}]
            grow $hf,$net $x
            dict lappend halves $net $hf
        }
    }
}
# supply tracks reach their ring's left side (vss every one, vdd those inside the n-well)
foreach key [array names span] {
    lassign [split $key ,] hf net
    if {$net eq "vss"} {grow $key $pring}
    if {$net eq "vdd" && $hf >= $nwh0 && $hf <= $nwh1} {grow $key $nx0}
}

# Spines: a net in more than one half gets one Metal4 spine, at a free x near the middle of its drops (a quiet
# net's spine keeps four pitches from the others).
set spines {}
# the caps' via stacks block Metal4 in their rows
for {set r 0} {$r < $nrows} {incr r} {
    foreach u [lindex $rowx $r] {
        if {[lindex $u 1] ne "c"} continue
        foreach t [lindex $u 7] {lappend spines [list [lindex $t 1] [expr {3*$r+2}] [expr {3*$r+2}] stack [i 0.48]]}
    }
}
proc free {x hlo hhi} {
    global spines
    foreach s $spines {lassign $s sx sa sb net clr
        if {abs($sx - $x) < $clr && $hlo <= $sb && $sa <= $hhi} {return 0}}
    return 1
}
array set spine {}
# quiet nets first; other spines keep two pitches from theirs
set order [concat [lmap q $quiet {expr {[dict exists $halves $q] ? $q : [continue]}}] \
               [lsort [lmap n [dict keys $halves] {expr {$n in $quiet ? [continue] : $n}}]]]
foreach net $order {
    set hs [lsort -integer -unique [dict get $halves $net]]
    if {[llength $hs] < 2} continue
    set xs {}
    foreach hf $hs {lappend xs {*}$span($hf,$net)}
    set xs [lsort -integer $xs]
    set xc [lindex $xs [expr {[llength $xs] / 2}]]
    set best ""
    for {set d 0} {$d < 4000 && $best eq ""} {incr d} {
        foreach x [list [expr {$xc + $d * [i 0.05]}] [expr {$xc - $d * [i 0.05]}]] {
            if {$x > $TP && $x < $width && [free $x [lindex $hs 0] [lindex $hs end]]} {set best $x; break}
        }
    }
    if {$best eq ""} {error "no room for the spine of $net"}
    lappend spines [list $best [lindex $hs 0] [lindex $hs end] $net [expr {$net in $quiet ? 4 * $TP : $TP}]]
    set spine($net) $best
    foreach hf $hs {grow $hf,$net $best}
}

proc fits {segs a b} {
    foreach e $segs {if {$a - [lindex $e 1] < [i 0.52] && [lindex $e 0] - $b < [i 0.52]} {return 0}}
    return 1
}
# Pairs kept a line apart: a segment of one never takes the line next to an overlapping segment of the other.
# Pair A's drains a1 and a2 and pair B's db1 and db2 swing in antiphase (their coupling is Miller-doubled); cds's
# fbp and fbn close its two input loops.
set antiphase {a1 a2 a2 a1 db1 db2 db2 db1 fbp fbn fbn fbp}
proc apart {ends j a b net} {
    global antiphase
    if {![dict exists $antiphase $net]} {return 1}
    set other [dict get $antiphase $net]
    foreach k [list [expr {$j - 1}] [expr {$j + 1}]] {
        if {$k < 0 || $k >= [llength $ends]} continue
        foreach e [lindex $ends $k] {
            if {[lindex $e 2] eq $other && $a <= [lindex $e 1] && [lindex $e 0] <= $b} {return 0}
        }
    }
    return 1
}
# Pack each half's segments onto lines (at least 0.4 between a segment's end vias, 0.52 between segments).
array set line {}
array set nlines {}
foreach key [array names span] {
    lassign $span($key) a b
    if {$b - $a < [i 0.4]} {set a [expr {($a + $b) / 2 - [i 0.2]}]; set span($key) [list $a [expr {$a + [i 0.4]}]]}
}
for {set hf 0} {$hf <= 3 * $nrows + 1} {incr hf} {
    set segs {}
    foreach key [array names span "$hf,*"] {
        set net [lindex [split $key ,] 1]
        set q [lsearch $quiet $net]
        lappend segs [list [expr {$q < 0 ? 999 : $q}] [lindex $span($key) 0] $net]
    }
    set ends {}
    foreach sg [lsort -index 0 -integer [lsort -index 1 -integer $segs]] {lassign $sg q a net
        set b [lindex $span($hf,$net) 1]
        set j 0
        # the first line where it fits, apart from its antiphase partner (a new line too: an empty line between)
        while {$j < [llength $ends] ? !([fits [lindex $ends $j] $a $b] && [apart $ends $j $a $b $net])
               : ![apart $ends $j $a $b $net]} {
            if {$j == [llength $ends]} {lappend ends {}}
            incr j
        }
        set line($hf,$net) $j
        if {$j == [llength $ends]} {lappend ends {}}
        lset ends $j [concat [lindex $ends $j] [list [list $a $b $net]]]
    }
    set nlines($hf) [llength $ends]
}
# Vertical extents of each row (the units' bounding boxes, bottoms or tops level).
for {set r 0} {$r < $nrows} {incr r} {
    set top 0
    foreach u [lindex $rowx $r] {lassign [lindex $u 3] bx0 by0 bx1 by1; set top [expr {max($top, $by1 - $by0)}]}
    set rtop($r) $top
}
# y of a unit's origin in row r: bounding-box bottoms on the row's base, or tops level with the row's top
proc unit_y {r bb} {
    global rbase rtop align
    if {$align($r) eq "top"} {return [expr {$rbase($r) + $rtop($r) - [lindex $bb 3]}]}
    return [expr {$rbase($r) - [lindex $bb 1]}]
}
# y of every line and row, bottom up; line 0 of a half is the one next to its row. A line that holds a quiet net
# keeps half a pitch more from its neighbours (less coupling), one of `keen` a whole pitch: `keen` are the nets
# whose wiring moves the filter's Q most (a1, a2, db1, fbo: from the runs that struck out one net's wiring at a time).
set keen {a1 a2 db1 fbo}
proc quietline {hf j} {
    global line quiet keen
    set r 0
    foreach key [array names line "$hf,*"] {
        if {$line($key) != $j} continue
        set net [lindex [split $key ,] 1]
        if {$net in $keen} {return 2}
        if {$net in $quiet} {set r 1}
    }
    return $r
}
proc extra {hf j k} {
    global TP
    return [expr {max([quietline $hf $j], [quietline $hf $k]) * $TP / 2}]
}
set y $RM
for {set k 0} {$k <= $nrows} {incr k} {
    set y [expr {$y + $CGAP}]
    set lo [expr {3 * $k}]; set hi [expr {$lo + 1}]
    for {set j 0} {$j < $nlines($lo)} {incr j} {
        set ly($lo,$j) [expr {$y + $TW / 2}]
        set y [expr {$y + $TP + [extra $lo $j [expr {$j+1}]]}]
    }
    # the gap holds a tap bar, or else only the n-well's ring or nothing
    set mid [expr {($k > 0 && $k < [lindex $pr 0]) || ($k > [lindex $pr 0] && $k <= [lindex $pr end]) ? $MID : [i 0.8]}]
    set chmid($k) [expr {$y + $mid / 2}]
    set y [expr {$y + $mid}]
    for {set j [expr {$nlines($hi) - 1}]} {$j >= 0} {incr j -1} {
        set ly($hi,$j) [expr {$y + $TW / 2}]
        set y [expr {$y + $TP + [extra $hi $j [expr {$j-1}]]}]
    }
    set y [expr {$y + $CGAP}]
    if {$k < $nrows} {set rbase($k) $y; set y [expr {$y + $rtop($k)}]}
}
set height [expr {$y + $RM}]
foreach key [array names line] {lassign [split $key ,] hf net; set trk($key) $ly($hf,$line($key))}

# ---- Place the units, their pads and their drops ----
# Two caps side by side whose bottom plates (Metal5, over 10 um wide) are one net are joined across their 0.5 um gap
# in Metal5, as one plate: apart, they would need 0.6 um (Mn.f). Caps on two nets keep the gap; none of them faces
# the other over more than 10 um (make widespace checks).
set h [expr {$TW / 2}]
for {set r 0} {$r < $nrows} {incr r} {
    set n 0
    set plate ""
    foreach u [lindex $rowx $r] {
        lassign $u name kind cell bb terms orient ox tl diode
        set oy [unit_y $r $bb]
        getcell $cell $orient child 0 0 parent $ox $oy
        identify [string map {. _} "${name}_r${r}_$n"]
        unit_extras $kind $ox $oy $terms $diode
        if {$kind eq "c"} {
            # the plate: the unit's box less its terminals' side (below, or above if flipped)
            lassign $bb bx0 by0 bx1 by1
            set flip [expr {[lindex $terms 0 3] eq "up"}]
            set py0 [expr {$oy + $by0 + ($flip ? 0 : $CTS)}]
            set py1 [expr {$oy + $by1 - ($flip ? $CTS : 0)}]
            foreach t $terms tn $tl {if {[lindex $t 0] eq "B"} {set bnet [lindex $tn 0]}}
            set here [list [expr {$ox + $bx0}] $py0 [expr {$ox + $bx1}] $py1 $bnet]
            if {$plate ne "" && [lindex $plate 4] eq [lindex $here 4]} {
                rect m5 [lindex $plate 2] [expr {max([lindex $plate 1], $py0)}] [lindex $here 0] \
                    [expr {min([lindex $plate 3], $py1)}]
            }
            set plate $here
        } else {set plate ""}
        foreach t $tl {lassign $t net x ty dir
            set y0 [expr {$oy + $ty}]
            set yt $trk([expr {$dir eq "up" ? 3 * ($r + 1) : 3 * $r + 1}],$net)
            rect m2 [expr {$x-$h}] $y0 [expr {$x+$h}] [expr {$yt + ($dir eq "up" ? $E : -$E)}]
            cut via2 $x $yt
        }
        incr n
    }
}

# ---- Spines and tracks ----
foreach net [array names spine] {
    set x $spine($net); set ys {}
    foreach key [array names trk "*,$net"] {lappend ys $trk($key); cut via3 $x $trk($key)}
    rect m4 [expr {$x-$h}] [expr {[tcl::mathfunc::min {*}$ys]-$E}] [expr {$x+$h}] [expr {[tcl::mathfunc::max {*}$ys]+$E}]
}
foreach key [array names span] {
    lassign $span($key) a b
    rect m3 [expr {$a-$E}] [expr {$trk($key)-$h}] [expr {$b+$E}] [expr {$trk($key)+$h}]
}

# ---- Rings and tap bars: the p-tap ring round the cell, the n-well with its n-tap ring round the PMOS rows ----
set nw0 $chmid([lindex $pr 0]); set nw1 $chmid([expr {[lindex $pr end] + 1}])
box4 $nx0 $nw0 $nx1 $nw1
sg13g2::nwell_draw
box4 $pring 0 [expr {$x1 + [i 0.3]}] $height
sg13g2::subconn_guard_draw
for {set k 1} {$k < $nrows} {incr k} {
    set yy $chmid($k)
    if {$k > [lindex $pr 0] && $k <= [lindex $pr end]} {
        # n-tap bar across the n-well
        rect nsd $nx0 [expr {$yy-[i 0.15]}] $nx1 [expr {$yy+[i 0.15]}]
        rect m1 $nx0 [expr {$yy-[i 0.08]}] $nx1 [expr {$yy+[i 0.08]}]
        rect nsc $nx0 [expr {$yy-[i 0.08]}] $nx1 [expr {$yy+[i 0.08]}]
    } elseif {$k < [lindex $pr 0]} {
        # p-tap bar across the substrate
        box4 $pring [expr {$yy-[i 0.08]}] [expr {$x1 + [i 0.3]}] [expr {$yy+[i 0.08]}]
        sg13g2::subconn_draw
    }
}
# supply tracks land on their ring (a Via2 and Via1 stack on a Metal1 pad)
foreach key [array names span] {
    lassign [split $key ,] hf net
    set xr [lindex $span($key) 0]
    if {($net eq "vss" && $xr == $pring) || ($net eq "vdd" && $xr == $nx0)} {
        via via2 m2 m3 $xr $trk($key) [i 0.5]
        via via1 m1 m2 $xr $trk($key) [i 0.5]
    }
}

# ---- Ports: a label on each port net's lowest track ----
set pn 1
foreach p $ports {
    set keys [lsort -dictionary [array names span "*,$p"]]
    if {$keys eq ""} {error "port $p has no track"}
    set key [lindex $keys 0]
    set a [lindex $span($key) 0]
    box4 $a [expr {$trk($key)-[i 0.1]}] [expr {$a+[i 0.1]}] [expr {$trk($key)+[i 0.1]}]
    label $p c metal3
    port make $pn
    incr pn
}

puts "cdta: [format %.2f [expr {($x1 - $x0 + [i 0.6]) / $G}]] um x [format %.2f [expr {$height / $G}]] um"
save cdta
gds write cdta_raw.gds
quit -noprompt
