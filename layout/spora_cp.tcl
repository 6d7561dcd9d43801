# ==============================================================================
#  spora_cp.tcl             charge pump layout, Magic batch script
# ==============================================================================
# Run from build/layout with the kit's magicrc:
#   magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc spora_cp.tcl
# Every coordinate below is in Magic internal units of 5 nm.

units internal
set topcell spora_cp

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------
# MOS:       name type w l ng      d g s b   (w is the total width in um)
# rppd:      name r    w l         a b
# cap_cmim:  name c    w l nx ny   top bottom (an array of nx by ny units of w by l)
# The kit's generator draws MIM units of 30 um at most, so the 80 and 40 um
# squares of the schematic are arrays of 20 um units with the same area.

set devices {
    MPB     p       8     4   1  ibias    ibias    vdd      vdd
    MPB2    p     1.6     4   1  vnb      ibias    vdd      vdd
    MNB     n       1     4   1  vnb      vnb      vss      vss
    MPB3    p     1.6     4   1  vcn      ibias    vdd      vdd
    MNCB    n     2.5     1   1  vcn      vcn      cnr      vss
    RCN     r 0.5 192  cnr vss
    MNB4    n       1     4   1  vcp      vnb      vss      vss
    MPCB    p     4.5   0.5   1  vcp      vcp      cpr      vdd
    RCP     r 0.5 192  vdd cpr
    RD1     r 0.5 577  vdd vr
    RD2     r 0.5 385  vr vss
    MCR     n      10    10   1  vss      vr       vss      vss
    MA1     p       8     2   1  ga       vr       ta       vdd
    MA2     p       8     2   1  ad       vx       ta       vdd
    MAT     p     1.6     4   1  ta       ibias    vdd      vdd
    MA3     n       2     4   1  ad       ad       vss      vss
    MA4     n       2     4   1  ga       ad       vss      vss
    MCGA    p      20    10   2  vdd      ga       vdd      vdd
    MPX     p      16     4   2  vx       ga       vdd      vdd
    RR      r 1 466  vx vss
    MS0     p      16     4   2  s0       ga       vdd      vdd
    MS0C    p    13.6   0.5   2  vnm      vcp      s0       vdd
    MS1     p       2     4   1  s1       ga       vdd      vdd
    MS1C    p     1.7   0.5   1  s1c      vcp      s1       vdd
    MS1S    p       1  0.13   1  vnm      t1b      s1c      vdd
    MS2     p       3     4   1  s2       ga       vdd      vdd
    MS2C    p    2.55   0.5   1  s2c      vcp      s2       vdd
    MS2S    p       1  0.13   1  vnm      t2b      s2c      vdd
    MS3     p       3     4   1  s3       ga       vdd      vdd
    MS3C    p    2.55   0.5   1  s3c      vcp      s3       vdd
    MS3S    p       1  0.13   1  vnm      t3b      s3c      vdd
    MD1     p       2  0.13   1  dm1      scale[1] vdd      vdd
    MD2     p       2  0.13   1  t1b      scale[0] dm1      vdd
    MD3     n     0.5  0.13   1  t1b      scale[1] vss      vss
    MD4     n     0.5  0.13   1  t1b      scale[0] vss      vss
    MD5     p       1  0.13   1  t2b      scale[1] vdd      vdd
    MD6     n     0.5  0.13   1  t2b      scale[1] vss      vss
    MD7     p       1  0.13   1  t3b      scale[1] vdd      vdd
    MD8     p       1  0.13   1  t3b      scale[0] vdd      vdd
    MD9     n       1  0.13   1  t3b      scale[1] dm3      vss
    MD10    n       1  0.13   1  dm3      scale[0] vss      vss
    MNM0    n      40    16  10  nmm      vnm      vss      vss
    MNM0C   n      10     1   1  vnm      vcn      nmm      vss
    MNC     n      40    16  10  ncm      vnm      vss      vss
    MNCC    n      10     1   1  vpm      vcn      ncm      vss
    MPM0    p      80     8  10  pmm      vpm      vdd      vdd
    MPM0C   p      18   0.5   2  vpm      vcp      pmm      vdd
    MPS     p      56    14   4  psm      vpm      vdd      vdd
    MPSC    p     7.2   0.5   1  psa      vcp      psm      vdd
    MPSV    p       2  0.13   1  vctrl    gmd      psa      psa
    MPSD    p       2  0.13   1  dump     gmv      psa      psa
    MNS     n      28    28   4  nsm      vnsub    vss      vss
    MNSC    n       4     1   1  nsa      vcn      nsm      vss
    MNSV    n       2  0.13   1  vctrl    hmd      nsa      vss
    MNSD    n       2  0.13   1  dump     hmv      nsa      vss
    MPSR    p      56    14   4  psrm     vpm      vdd      vdd
    MPSRC   p     7.2   0.5   1  psra     vcp      psrm     vdd
    MPSRW   p       2  0.13   1  rsub     vss      psra     psra
    MNSR    n      28    28   4  nsrm     vnsub    vss      vss
    MNSRC   n       4     1   1  nsra     vcn      nsrm     vss
    MNSRW   n       2  0.13   1  rsub     vdd      nsra     vss
    MCSUB   n      20    10   2  vss      vnsub    vss      vss
    CSUBM   c 20 20 4 4  vnsub vss
    MBN1    n       8     4   2  bal_dp1  vctrlf   bal_tn   vss
    MBN2    n       8     4   2  bal_dp2  rsub     bal_tn   vss
    MBNT    n     0.5     8   1  bal_tn   vnb      vss      vss
    MBP1    p       8     2   2  vnsub    vctrlf   bal_tp   vdd
    MBP2    p       8     2   2  bal_xx   rsub     bal_tp   vdd
    MBPT    p     0.5     4   1  bal_tp   ibias    vdd      vdd
    MBD1    p       4     2   1  bal_dp1  bal_dp1  bal_sd1  vdd
    MBD2    p       4     2   1  bal_dp2  bal_dp2  bal_sd2  vdd
    MBMA    p       4     2   1  bal_xx   bal_dp1  bal_sma  vdd
    MBMB    p       4     2   1  vnsub    bal_dp2  bal_smb  vdd
    RBD1    r 1 50  vdd bal_sd1
    RBD2    r 1 50  vdd bal_sd2
    RBMA    r 1 50  vdd bal_sma
    RBMB    r 1 50  vdd bal_smb
    MBDN    n       2     2   1  bal_xx   bal_xx   bal_xs   vss
    MBMN    n       2     2   1  vnsub    bal_xx   bal_os   vss
    RBDN    r 1 50  bal_xs vss
    RBMN    r 1 50  bal_os vss
    RSB     r 0.5 600  rsub vctrlf
    MPM     p     232     8  29  pmn      vpm      vdd      vdd
    MPMC    p    52.2   0.5   6  pma      vcp      pmn      vdd
    MPMV    p       8  0.13   2  vctrl    gmv      pma      pma
    MPMD    p       8  0.13   2  dump     gmd      pma      pma
    MNM     n     116    16  29  nmn      vnm      vss      vss
    MNMC    n      29     1   1  nma      vcn      nmn      vss
    MNMV    n       8  0.13   2  vctrl    hmv      nma      vss
    MNMD    n       8  0.13   2  dump     hmd      nma      vss
    MWF     p      80     8  10  wfs      vpm      vdd      vdd
    MWFS    p       1  0.13   1  vwn      wideb    wfs      vdd
    MWNO    n       1  0.13   1  vwn      wideb    vss      vss
    MWN0    n     2.5     1   2  wnm      vwn      vss      vss
    MWN0C   n      10     1   1  vwn      vcn      wnm      vss
    MWPF    n      40    16  10  wps      vnm      vss      vss
    MWPS    n       1  0.13   1  vwp      wide     wps      vss
    MWPO    p       1  0.13   1  vwp      wide     vdd      vdd
    MWFX    p       1  0.13   1  vss      wide     wfs      vdd
    MWPX    n       1  0.13   1  vdd      wideb    wps      vss
    MWP0    p      10     1   2  wpm      vwp      vdd      vdd
    MWP0C   p      18   0.5   2  vwp      vcp      wpm      vdd
    MPW     p     375     1  75  pwm      vwp      vdd      vdd
    MPWC    p     675   0.5  75  pwa      vcp      pwm      vdd
    MPWV    p      16  0.13   4  vctrl    gwv      pwa      vdd
    MPWD    p      16  0.13   4  wdump    gwd      pwa      vdd
    MNW     n   93.75     1  75  nwm      vwn      vss      vss
    MNWC    n     375     1  25  nwa      vcn      nwm      vss
    MNWV    n       8  0.13   4  vctrl    hwv      nwa      vss
    MNWD    n       8  0.13   4  wdump    hwd      nwa      vss
    MG1P1   p       8  0.13   1  g1m      up       vdd      vdd
    MG1P2   p       8  0.13   1  gmv      gmd      g1m      vdd
    MG1PE   p       1  0.13   1  gmv      en       vdd      vdd
    MG1N1   n       4  0.13   1  gmv      up       g1s      vss
    MG1N2   n       4  0.13   1  gmv      gmd      g1s      vss
    MG1NE   n       8  0.13   1  g1s      en       vss      vss
    MG2P1   p       8  0.13   1  g2m      upb      vdd      vdd
    MG2P2   p       8  0.13   1  gmd      gmv      g2m      vdd
    MG2PE   p       1  0.13   1  gmd      vdd      vdd      vdd
    MG2N1   n       4  0.13   1  gmd      upb      g2s      vss
    MG2N2   n       4  0.13   1  gmd      gmv      g2s      vss
    MG2NE   n       8  0.13   1  g2s      vdd      vss      vss
    MH1P1   p       8  0.13   1  h1m      dn       vdd      vdd
    MH1P2   p       8  0.13   1  nv       nd2      h1m      vdd
    MH1PE   p       1  0.13   1  nv       en       vdd      vdd
    MH1N1   n       4  0.13   1  nv       dn       h1s      vss
    MH1N2   n       4  0.13   1  nv       nd2      h1s      vss
    MH1NE   n       8  0.13   1  h1s      en       vss      vss
    MH2P1   p       8  0.13   1  h2m      dnb      vdd      vdd
    MH2P2   p       8  0.13   1  nd2      nv       h2m      vdd
    MH2PE   p       1  0.13   1  nd2      vdd      vdd      vdd
    MH2N1   n       4  0.13   1  nd2      dnb      h2s      vss
    MH2N2   n       4  0.13   1  nd2      nv       h2s      vss
    MH2NE   n       8  0.13   1  h2s      vdd      vss      vss
    MH3P    p       4  0.13   1  hmv      nv       vdd      vdd
    MH3N    n       5  0.13   1  hmv      nv       vss      vss
    MH4P    p       4  0.13   1  hmd      nd2      vdd      vdd
    MH4N    n       5  0.13   1  hmd      nd2      vss      vss
    MIWP    p       1  0.13   1  wideb    wide     vdd      vdd
    MIWN    n     0.5  0.13   1  wideb    wide     vss      vss
    MW1P    p       1  0.13   1  gmvb     gmv      vdd      vdd
    MW1N    n     0.5  0.13   1  gmvb     gmv      vss      vss
    MW2P    p       1  0.13   1  gmdb     gmd      vdd      vdd
    MW2N    n     0.5  0.13   1  gmdb     gmd      vss      vss
    MW3P1   p       1  0.13   1  gwv      gmvb     vdd      vdd
    MW3P2   p       1  0.13   1  gwv      wide     vdd      vdd
    MW3N1   n       1  0.13   1  gwv      gmvb     w3m      vss
    MW3N2   n       1  0.13   1  w3m      wide     vss      vss
    MW4P1   p       2  0.13   1  w4m      gmdb     vdd      vdd
    MW4P2   p       2  0.13   1  gwd      wideb    w4m      vdd
    MW4N1   n     0.5  0.13   1  gwd      gmdb     vss      vss
    MW4N2   n     0.5  0.13   1  gwd      wideb    vss      vss
    MW5P1   p       1  0.13   1  hwvb     hmv      vdd      vdd
    MW5P2   p       1  0.13   1  hwvb     wide     vdd      vdd
    MW5N1   n       1  0.13   1  hwvb     hmv      w5m      vss
    MW5N2   n       1  0.13   1  w5m      wide     vss      vss
    MW6P    p       1  0.13   1  hwv      hwvb     vdd      vdd
    MW6N    n     0.5  0.13   1  hwv      hwvb     vss      vss
    MW7P1   p       2  0.13   1  w7m      hmd      vdd      vdd
    MW7P2   p       2  0.13   1  hwdb     wideb    w7m      vdd
    MW7N1   n     0.5  0.13   1  hwdb     hmd      vss      vss
    MW7N2   n     0.5  0.13   1  hwdb     wideb    vss      vss
    MW8P    p       1  0.13   1  hwd      hwdb     vdd      vdd
    MW8N    n     0.5  0.13   1  hwd      hwdb     vss      vss
    MFMN1   n      80    10   8  fm_dp1   vctrlf   fm_tn    vss
    MFMN2   n      80    10   8  fm_dp2   dump     fm_tn    vss
    MFMNT   n       2     4   1  fm_tn    vnb      vss      vss
    MFMP1   p      48     5   8  fm_o1    vctrlf   fm_tp    vdd
    MFMP2   p      48     5   8  fm_xx    dump     fm_tp    vdd
    MFMPT   p       4     4   1  fm_tp    ibias    vdd      vdd
    MFMD1   p      16     4   1  fm_dp1   fm_dp1   fm_sd1   vdd
    MFMD2   p      16     4   1  fm_dp2   fm_dp2   fm_sd2   vdd
    MFMMA   p      16     4   1  fm_xx    fm_dp1   fm_sma   vdd
    MFMMB   p      16     4   1  fm_o1    fm_dp2   fm_smb   vdd
    RFMD1   r 1 100  vdd fm_sd1
    RFMD2   r 1 100  vdd fm_sd2
    RFMMA   r 1 100  vdd fm_sma
    RFMMB   r 1 100  vdd fm_smb
    MFMDN   n       8     8   1  fm_xx    fm_xx    fm_xs    vss
    MFMMN   n       8     8   1  fm_o1    fm_xx    fm_os    vss
    RFMDN   r 1 100  fm_xs vss
    RFMMN   r 1 100  fm_os vss
    MFMO1   n      18     8   1  dump     fm_o1    fm_so    vss
    RFMO1   r 1 44  fm_so vss
    MFMX    n      18     8   1  fm_ox    fm_xx    fm_sx    vss
    RFMX    r 1 44  fm_sx vss
    MFMOD   p       8     2   1  fm_ox    fm_ox    vdd      vdd
    RFMOX   r 0.5 400  fm_ox fm_oxf
    MFMCOX  p      10    10   1  vdd      fm_oxf   vdd      vdd
    MFMO2   p       8     2   1  dump     fm_oxf   vdd      vdd
    RFMZ    r 0.5 60  fm_o1 fm_oz
    CFMC    c 20 20 4 4  fm_oz dump
    MFWN1   n       8     2   2  fw_dp1   vctrlf   fw_tn    vss
    MFWN2   n       8     2   2  fw_dp2   wdump    fw_tn    vss
    MFWNT   n       2     4   1  fw_tn    vnb      vss      vss
    MFWP1   p       8     1   2  fw_o1    vctrlf   fw_tp    vdd
    MFWP2   p       8     1   2  fw_xx    wdump    fw_tp    vdd
    MFWPT   p       4     4   1  fw_tp    ibias    vdd      vdd
    MFWD1   p       4     1   1  fw_dp1   fw_dp1   fw_sd1   vdd
    MFWD2   p       4     1   1  fw_dp2   fw_dp2   fw_sd2   vdd
    MFWMA   p       4     1   1  fw_xx    fw_dp1   fw_sma   vdd
    MFWMB   p       4     1   1  fw_o1    fw_dp2   fw_smb   vdd
    RFWD1   r 1 50  vdd fw_sd1
    RFWD2   r 1 50  vdd fw_sd2
    RFWMA   r 1 50  vdd fw_sma
    RFWMB   r 1 50  vdd fw_smb
    MFWDN   n       2     2   1  fw_xx    fw_xx    fw_xs    vss
    MFWMN   n       2     2   1  fw_o1    fw_xx    fw_os    vss
    RFWDN   r 1 50  fw_xs vss
    RFWMN   r 1 50  fw_os vss
    MFWO1   n       8     2   1  wdump    fw_o1    fw_so    vss
    RFWO1   r 1 12  fw_so vss
    MFWX    n       8     2   1  fw_ox    fw_xx    fw_sx    vss
    RFWX    r 1 12  fw_sx vss
    MFWOD   p      16     2   2  fw_ox    fw_ox    vdd      vdd
    RFWOX   r 0.5 400  fw_ox fw_oxf
    MFWCOX  p      10    10   1  vdd      fw_oxf   vdd      vdd
    MFWO2   p      16     2   2  wdump    fw_oxf   vdd      vdd
    RFWZ    r 0.5 30  fw_o1 fw_oz
    CFWC    c 20 20 2 2  fw_oz wdump
    RISO    r 0.5 200  vctrl vctrlf
    CDU     c 20 20 1 1  dump vss
    CDW     c 20 20 1 1  wdump vss
}

# ------------------------------------------------------------------------------
#  Placement, bottom row first
# ------------------------------------------------------------------------------
# NAME:k is k fingers of NAME, ~NAME a one-finger dummy of NAME tied to its rail.
# Matched groups are split into chunks in a common-centroid order.

set rows {
    {~MNM MNM:4 MNM0:2 MNC:3 MWPF:2 MNM:4 ~MNM}
    {~MNM MNM:3 MWPF:3 MNM0:3 MNC:2 MNM:4 ~MNM}
    {~MNM MNM:4 MNC:2 MNM0:3 MWPF:3 MNM:3 ~MNM}
    {~MNM MNM:4 MWPF:2 MNC:3 MNM0:2 MNM:3 ~MNM}
    {~MNS MNS:2 MNSR:4 MNS:2 ~MNS MCSUB MNMC MNM0C MNCC MNSC MNSRC MWN0C MWN0 MNWC}
    {~MPM MPM:4 MPM0:3 MWF:2 MPM:6 MWF:3 MPM0:2 MPM:4 ~MPM}
    {~MPM MPM:4 MWF:3 MPM0:2 MPM:7 MPM0:3 MWF:2 MPM:4 ~MPM}
    {~MPS MPS:2 MPSR:4 MPS:2 ~MPS MPMC MPM0C MPSC MPSRC MWP0 MWP0C}
    {MPWV:2 MPWD:4 MPWV:2 MPWC MPW}
    {MPMV:1 MPMD:2 MPMV:1 MPSV MPSD MNW MNSV MNSD MNMV:1 MNMD:2 MNMV:1
     MNWV:2 MNWD:4 MNWV:2 MPSRW MNSRW}
    {MG1P1 MG1NE MG1PE MG1N1 MG1P2 MG1N2 MW2P MW2N MW1P MW1N MG2P2 MG2N2
     MG2PE MG2N1 MG2P1 MG2NE
     MH1P1 MH1P2 MH1PE MH1N1 MH1N2 MH1NE MH2P1 MH2P2 MH2PE MH2N1 MH2N2 MH2NE
     MH3P MH3N MH4P MH4N MW5P1 MW5P2 MW5N1 MW5N2 MW7P1 MW7P2 MW7N1 MW7N2
     MIWP MIWN MW3P1 MW3P2 MW3N1 MW3N2 MW4P1 MW4P2 MW4N1 MW4N2 MW6P MW6N
     MW8P MW8N}
    {MD1 MD2 MD3 MD4 MD5 MD6 MD7 MD8 MD9 MD10 MWFS MWNO MWPS MWPO MWFX MWPX
     MPB MPB2 MPB3 MAT MBPT MFMPT MFWPT MNB MNB4 MNCB MPCB MCR MA1 MA2 MA3 MA4}
    {MCGA ~MS0 MS0:1 MPX:2 MS0:1 ~MS0 MS0C MS1 MS1C MS1S MS2 MS2C MS2S MS3 MS3C MS3S}
    {MBN1:1 MBN2:2 MBN1:1 MBNT MBP1:1 MBP2:2 MBP1:1 MBD1 MBD2 MBMA MBMB MBDN MBMN
     MFWN1:1 MFWN2:2 MFWN1:1 MFWNT MFWP1:1 MFWP2:2 MFWP1:1 MFWD1 MFWD2 MFWMA MFWMB
     MFWDN MFWMN MFWO1 MFWX MFWOD MFWCOX MFWO2}
    {MFMN1:4 MFMN2:8 MFMN1:4 MFMNT MFMP1:4 MFMP2:8 MFMP1:4}
    {MFMD1 MFMD2 MFMMA MFMMB MFMDN MFMMN MFMO1 MFMX MFMOD MFMCOX MFMO2}
    {RCN RCP RD1 RD2 RR RSB RISO}
    {RBD1 RBD2 RBMA RBMB RBDN RBMN RFMD1 RFMD2 RFMMA RFMMB RFMDN RFMMN RFMO1 RFMX
     RFMOX RFMZ RFWD1 RFWD2 RFWMA RFWMB RFWDN RFWMN RFWO1 RFWX RFWOX RFWZ}
    {CSUBM CFMC CFWC CDU CDW}
}

# ------------------------------------------------------------------------------
#  Wiring widths
# ------------------------------------------------------------------------------
# Track (Metal3) and trunk (Metal4) widths; the pump current paths carry up
# to 1 mA in wide mode.

set heavy {vctrl dump wdump pwa pwm nwa nwm pma pmn nma nmn}
set rails {vdd vss}
set ports {up upb dn dnb wide en scale[1] scale[0] ibias vctrl vdd vss}

proc track_width {net} {
    if {$net in $::rails} {return 300}
    if {$net in $::heavy} {return 200}
    return 40
}

proc trunk_width {net} {
    if {$net in $::rails} {return 800}
    if {$net in $::heavy} {return 400}
    return 60
}

set gap        300
set guard_x    0.9
set guard_y    0.9
set spacing    60
set margin     200

# ------------------------------------------------------------------------------
#  Device cells
# ------------------------------------------------------------------------------

set table [dict create]
set fields [regexp -all -inline {\S+} $devices]
set index 0
while {$index < [llength $fields]} {
    set name [lindex $fields $index]
    set kind [lindex $fields [expr {$index + 1}]]
    switch $kind {
        n - p {
            dict set table $name [lrange $fields [expr {$index + 1}] [expr {$index + 8}]]
            incr index 9
        }
        r {
            dict set table $name [lrange $fields [expr {$index + 1}] [expr {$index + 5}]]
            incr index 6
        }
        c {
            dict set table $name [lrange $fields [expr {$index + 1}] [expr {$index + 7}]]
            incr index 8
        }
    }
}

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# One cell for each distinct item, named after its sizes.  The kit's own
# gencell names come from a short hash that two sizes here share, so the cells
# are created by name and drawn with the kit's generator procedures.
array set made {}
proc make_cell {key} {
    global made
    if {[info exists made($key)]} {return $made($key)}
    lassign $key kind width length count
    set cell [string map {. p " " x} "cp_${kind}_${width}_${length}_${count}"]
    switch $kind {
        n - p {set device [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
           set options [list w $width l $length nf $count m 1 guard 1 topc 1 botc 0]}
        r {set device rppd
           set options [list w $width l $length nx $count snake 1 bar 0 guard 0 m 1]}
        c {set device cap_cmim
           set options [list w $width l $length nx [lindex $count 0] ny [lindex $count 1] m 1]}
    }
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$options]]
    if {$kind in {n p}} {
        # ring moved out so that its implant clears the gate by 0.3 um (pSD.i, pSD.j)
        dict set parameters set_x_to_guard $::guard_x
        dict set parameters set_y_to_guard $::guard_y
        # short gates side by side: one poly bar, or their contacts touch (M1.b)
        if {$length < 0.3 && $count > 1} {dict set parameters conn_gates 1}
        # narrow fingers: the gate via is moved up out of the dogbone (M2.b)
        if {$width < 1} {dict set parameters viagate 0}
    }
    box values 0 0 0 0
    suspendall
    cellname create $cell
    pushstack $cell
    # the resistor and capacitor procedures end on one popbox too many
    catch {sg13g2::${device}_draw $parameters}
    property library sg13g2
    property gencell $device
    property parameters $parameters
    popstack
    resumeall
    set made($key) $cell
    return $cell
}

# items of the placement: instance, cell key and the nets of its terminals
set items {}
set serial 0
foreach row $rows {
    set placed {}
    foreach entry $row {
        set dummy 0
        if {[string index $entry 0] eq "~"} {
            set dummy 1
            set entry [string range $entry 1 end]
        }
        lassign [split $entry :] name part
        set spec [dict get $table $name]
        set kind [lindex $spec 0]
        switch $kind {
            n - p {
                lassign $spec kind width length count d g s b
                set finger [snap [expr {$width / $count}]]
                if {$dummy} {
                    set part 1
                    set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
                    lassign [list $rail $rail $rail $rail] d g s b
                } elseif {$part eq ""} {
                    set part $count
                }
                set key [list $kind $finger $length $part]
                set nets [list $d $g $s $b]
            }
            r {
                # Straight segments in series, joined in Metal2 at alternate
                # ends: Magic does not read its own snake rppd back from GDS.
                lassign $spec kind width length a b
                set segments [expr {int(ceil($length / 50.0))}]
                set key [list r $width [snap [expr {double($length) / $segments}]] 1]
                set bottom $a
                for {set i 1} {$i <= $segments} {incr i} {
                    set next [expr {$i == $segments ? $b : "$name.$i"}]
                    if {$i % 2} {
                        set nets [list $next $bottom]
                    } else {
                        set nets [list $bottom $next]
                    }
                    lappend placed [list "${name}_[incr serial]" $key $nets]
                    set bottom $next
                }
                continue
            }
            c {
                lassign $spec kind width length nx ny top bottom
                set key [list c $width $length [list $nx $ny]]
                set nets [list $top $bottom]
            }
        }
        lappend placed [list "${name}_[incr serial]" $key $nets]
    }
    lappend items $placed
}

foreach row $items {
    foreach item $row {make_cell [lindex $item 1]}
}
writeall force

# ------------------------------------------------------------------------------
#  Cell geometry from the saved views
# ------------------------------------------------------------------------------
# Each cell is read back from its .mag file: its extent and the Metal2 pads of
# its terminals (connected via1 and metal2 pieces).

proc read_cell {cell} {
    set scale 2
    set layer ""
    set shapes {}
    set extent {}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale 1 2} $line]} {set scale 1}
        if {[regexp {^<< (\S+) >>} $line -> layer]} {continue}
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set rect [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                          [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            if {$layer ne "checkpaint"} {
                set extent [merge_box $extent $rect]
                lappend shapes $layer $rect
            }
        }
    }
    close $file
    return [list $extent $shapes]
}

proc merge_box {a b} {
    if {$a eq ""} {return $b}
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
                 [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}

proc touch {a b} {
    expr {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2] &&
          [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]}
}

# bounding boxes of the connected groups of the given layers
proc groups {shapes layers} {
    set rects {}
    foreach {layer rect} $shapes {
        if {$layer in $layers} {lappend rects $rect}
    }
    set rects [lsort -integer -index 0 $rects]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {set parent($i) $i}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $rects $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $rects $j]
            if {[lindex $b 0] > [lindex $a 2]} {break}
            if {[touch $a $b]} {
                set ri $i
                while {$parent($ri) != $ri} {set ri $parent($ri)}
                set rj $j
                while {$parent($rj) != $rj} {set rj $parent($rj)}
                if {$ri != $rj} {set parent($rj) $ri}
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set r $i
        while {$parent($r) != $r} {set r $parent($r)}
        if {[dict exists $boxes $r]} {
            dict set boxes $r [merge_box [dict get $boxes $r] [lindex $rects $i]]
        } else {
            dict set boxes $r [lindex $rects $i]
        }
    }
    return [lsort -integer -index 0 [dict values $boxes]]
}

# terminals of a cell: {net-index direction x1 x2 y layer} relative to the cell
array set geometry {}
proc cell_terminals {key} {
    global geometry made
    if {[info exists geometry($key)]} {return $geometry($key)}
    set cell $made($key)
    lassign [read_cell $cell] extent shapes
    set kind [lindex $key 0]
    set terminals {}
    set extras {}
    switch $kind {
        n - p {
            set pads [groups $shapes {metal2 via1}]
            if {[lindex $key 1] < 1} {
                foreach contact [groups $shapes {polycont}] {
                    lassign $contact x1 y1 x2 y2
                    if {$y1 < 0} {continue}
                    set xc [expr {($x1 + $x2) / 2}]
                    lappend extras [list metal1 [list [expr {$xc - 30}] [expr {$y2 - 10}] [expr {$xc + 30}] [expr {$y2 + 76}]]]
                    lappend extras [list via1 [list [expr {$xc - 20}] [expr {$y2 + 26}] [expr {$xc + 20}] [expr {$y2 + 66}]]]
                    lappend extras [list metal2 [list [expr {$xc - 20}] [expr {$y2 + 16}] [expr {$xc + 20}] [expr {$y2 + 76}]]]
                    lappend pads [list [expr {$xc - 20}] [expr {$y2 + 16}] [expr {$xc + 20}] [expr {$y2 + 66}]]
                }
            }
            set strips {}
            foreach pad $pads {
                lassign $pad x1 y1 x2 y2
                if {$y1 > 0} {
                    set xc [expr {($x1 + $x2) / 2}]
                    if {[lindex $key 2] < 0.3 && [lindex $key 3] > 1} {
                        # joined short gates: the stub covers the whole bar and its notches
                        lappend terminals [list 1 up $x1 $x2 [expr {$y2 - 10}] m2]
                        continue
                    }
                    lappend terminals [list 1 up [expr {$xc - 20}] [expr {$xc + 20}] [expr {$y2 - 10}] m2]
                } else {
                    lappend strips $pad
                }
            }
            set side 0
            foreach pad [lsort -integer -index 0 $strips] {
                lassign $pad x1 y1 x2 y2
                lappend terminals [list [expr {$side ? 2 : 0}] down $x1 $x2 [expr {$y1 + 10}] m2]
                set side [expr {1 - $side}]
            }
            # bulk: via1 on the lower left of the guard ring
            set ring [groups $shapes {psubdiffcont nsubdiffcont metal1}]
            set outer {}
            foreach box $ring {set outer [merge_box $outer $box]}
            lassign $outer rx1 ry1 rx2 ry2
            set yc [expr {$ry1 + 16}]
            set x1 [expr {$rx1 + 10}]
            lappend extras [list metal1 [list $rx1 [expr {$yc - 24}] [expr {$rx1 + 60}] [expr {$yc + 24}]]]
            lappend extras [list via1 [list $x1 [expr {$yc - 20}] [expr {$x1 + 40}] [expr {$yc + 20}]]]
            lappend extras [list metal2 [list $x1 [expr {$yc - 20}] [expr {$x1 + 40}] [expr {$yc + 30}]]]
            lappend terminals [list 3 down $x1 [expr {$x1 + 40}] [expr {$yc + 10}] m2]
        }
        r {
            # top end first, then bottom end
            set pads [lsort -integer -decreasing -index 1 [groups $shapes {metal2 via1}]]
            lassign [lindex $pads 0] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend terminals [list 0 up [expr {$xc - 20}] [expr {$xc + 20}] [expr {$y2 - 10}] m2 [lindex $pads 0]]
            lassign [lindex $pads 1] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            lappend terminals [list 1 down [expr {$xc - 20}] [expr {$xc + 20}] [expr {$y1 + 10}] m2 [lindex $pads 1]]
        }
        c {
            # top plate: Metal6 tab up, TopVia1 onto a Metal5 pad, via4 beside it
            set top {}
            foreach {layer rect} $shapes {
                if {$layer in {metal6 mimcapcontact} && ($top eq "" || [lindex $rect 3] > [lindex $top 3])} {
                    set top $rect
                }
            }
            set y2 [lindex $top 3]
            set left {}
            set right {}
            foreach {layer rect} $shapes {
                if {$layer in {metal6 mimcapcontact} && [lindex $rect 3] == $y2} {
                    set left [expr {$left eq "" ? [lindex $rect 0] : min($left, [lindex $rect 0])}]
                    set right [expr {$right eq "" ? [lindex $rect 2] : max($right, [lindex $rect 2])}]
                }
            }
            # The array's columns are joined only here, by a bar across their
            # tabs 1.7 um clear of the plates (TM1.b notch, MIM.e).
            foreach {layer rect} $shapes {
                if {$layer in {metal6 mimcapcontact} && [lindex $rect 3] == $y2} {
                    lappend extras [list metal6 [list [lindex $rect 0] [expr {$y2 - 50}] [lindex $rect 2] [expr {$y2 + 130}]]]
                }
            }
            lappend extras [list metal6 [list $left [expr {$y2 + 120}] $right [expr {$y2 + 448}]]]
            set xc [expr {([lindex $top 0] + [lindex $top 2]) / 2}]
            lappend extras [list metal6 [list [expr {$xc - 164}] [expr {$y2 + 120}] [expr {$xc + 164}] [expr {$y2 + 900}]]]
            lappend extras [list metal5 [list [expr {$xc - 100}] [expr {$y2 + 540}] [expr {$xc + 500}] [expr {$y2 + 800}]]]
            lappend extras [list via5 [list [expr {$xc - 62}] [expr {$y2 + 580}] [expr {$xc + 62}] [expr {$y2 + 760}]]]
            lappend extras [list via4 [list [expr {$xc + 380}] [expr {$y2 + 650}] [expr {$xc + 420}] [expr {$y2 + 690}]]]
            lappend terminals [list 0 up [expr {$xc + 380}] [expr {$xc + 420}] [expr {$y2 + 640}] m4]
            set extent [merge_box $extent [list [expr {$xc - 164}] $y2 [expr {$xc + 500}] [expr {$y2 + 900}]]]
            # bottom plate: Metal5 tab down to a via4
            set bottom {}
            foreach {layer rect} $shapes {
                if {$layer eq "metal5" && ($bottom eq "" || [lindex $rect 1] < [lindex $bottom 1])} {
                    set bottom $rect
                }
            }
            set y1 [lindex $bottom 1]
            set left {}
            set right {}
            foreach {layer rect} $shapes {
                if {$layer eq "metal5" && [lindex $rect 1] == $y1} {
                    set left [expr {$left eq "" ? [lindex $rect 0] : min($left, [lindex $rect 0])}]
                    set right [expr {$right eq "" ? [lindex $rect 2] : max($right, [lindex $rect 2])}]
                }
            }
            foreach {layer rect} $shapes {
                if {$layer eq "metal5" && [lindex $rect 1] == $y1} {
                    lappend extras [list metal5 [list [lindex $rect 0] [expr {$y1 - 80}] [lindex $rect 2] [expr {$y1 + 5}]]]
                }
            }
            # bar 0.65 um below the plates (M5.f)
            lappend extras [list metal5 [list $left [expr {$y1 - 340}] $right [expr {$y1 - 70}]]]
            set xc [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2}]
            lappend extras [list metal5 [list [expr {$xc - 100}] [expr {$y1 - 500}] [expr {$xc + 100}] [expr {$y1 - 70}]]]
            lappend extras [list via4 [list [expr {$xc - 20}] [expr {$y1 - 480}] [expr {$xc + 20}] [expr {$y1 - 440}]]]
            lappend terminals [list 1 down [expr {$xc - 20}] [expr {$xc + 20}] [expr {$y1 - 430}] m4]
            set extent [merge_box $extent [list [expr {$xc - 100}] [expr {$y1 - 500}] [expr {$xc + 100}] $y1]]
        }
    }
    set geometry($key) [list $extent $terminals $extras]
    return $geometry($key)
}

# ------------------------------------------------------------------------------
#  Rows and channels
# ------------------------------------------------------------------------------
# Channel k lies below row k.  Its lower half holds the tracks reached upward
# from row k-1 (gates, top plates), its upper half the tracks reached downward
# from row k (sources, drains, bulks, resistor ends, bottom plates).

set nrows [llength $items]
set placement {}
set stubs {}
for {set k 0} {$k <= $nrows} {incr k} {
    set lower($k) {}
    set upper($k) {}
}

set widest 0
set bridges [dict create]
for {set k 0} {$k < $nrows} {incr k} {
    set x 0
    set height 0
    set placed {}
    foreach item [lindex $items $k] {
        lassign $item instance key nets
        lassign [cell_terminals $key] extent terminals extras
        lassign $extent ex1 ey1 ex2 ey2
        set ox [expr {$x - $ex1}]
        lappend placed [list $instance $key $ox [expr {-$ey1}] $nets]
        set height [expr {max($height, $ey2 - $ey1)}]
        foreach terminal $terminals {
            lassign $terminal which direction x1 x2 y layer pad
            set net [lindex $nets $which]
            if {[string first . $net] > 0} {
                lassign $pad px1 py1 px2 py2
                dict lappend bridges $net [list [expr {$ox + $px1}] [expr {$py1 - $ey1}] \
                                               [expr {$ox + $px2}] [expr {$py2 - $ey1}] $k]
                continue
            }
            set channel [expr {$direction eq "up" ? $k + 1 : $k}]
            lappend stubs [list $k $channel $direction $net [expr {$ox + $x1}] [expr {$ox + $x2}] \
                               [expr {$y - $ey1}] $layer $instance]
            if {$direction eq "up"} {
                if {$net ni $lower($channel)} {lappend lower($channel) $net}
            } else {
                if {$net ni $upper($channel)} {lappend upper($channel) $net}
            }
        }
        set x [expr {$x + $ex2 - $ex1 + $::gap}]
    }
    set widest [expr {max($widest, $x)}]
    set row_height($k) $height
    lappend placement $placed
}

# track extents from the stubs that reach them
set reach [dict create]
set centres [dict create]
foreach stub $stubs {
    lassign $stub k channel direction net x1 x2 y layer instance
    set key "$channel,$direction,$net"
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] lo hi
        dict set reach $key [list [expr {min($lo, $x1)}] [expr {max($hi, $x2)}]]
    } else {
        dict set reach $key [list $x1 $x2]
    }
    dict lappend centres $net [expr {($x1 + $x2) / 2}]
}

# Nets in more than one half-channel get a Metal4 trunk at the median of
# their stubs, moved right until it clears the other trunks and the
# capacitor stubs, the only other Metal4.
set halves [dict create]
for {set k 0} {$k <= $nrows} {incr k} {
    foreach net [concat $lower($k) $upper($k)] {dict incr halves $net}
}
set wanted {}
dict for {net count} $halves {
    if {$count > 1} {
        set xs [lsort -integer [dict get $centres $net]]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
}
set taken {}
foreach stub $stubs {
    lassign $stub k channel direction net x1 x2 y layer
    if {$layer eq "m4"} {lappend taken [list $x1 $x2]}
}
set trunk [dict create]
set block_right $widest
foreach item [lsort -integer -index 1 $wanted] {
    lassign $item net x
    set w [trunk_width $net]
    set x1 [expr {$x - $w / 2}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach span $taken {
            lassign $span a b
            if {$x1 < $b + 100 && $x1 + $w + 100 > $a} {
                set x1 [expr {$b + 100}]
                set moved 1
            }
        }
    }
    dict set trunk $net [expr {$x1 + $w / 2}]
    lappend taken [list $x1 [expr {$x1 + $w}]]
    set block_right [expr {max($block_right, $x1 + $w)}]
}
set block_right [expr {$block_right + 1000}]

# x extent of a track: its stubs and, if it has one, its trunk
proc span {k direction net} {
    lassign [dict get $::reach "$k,$direction,$net"] lo hi
    set lo [expr {$lo - 60}]
    set hi [expr {$hi + 60}]
    if {[dict exists $::trunk $net]} {
        set tx [dict get $::trunk $net]
        set half [expr {[trunk_width $net] / 2 + 60}]
        set lo [expr {min($lo, $tx - $half)}]
        set hi [expr {max($hi, $tx + $half)}]
    }
    return [list $lo $hi]
}

# Tracks of one half-channel, packed left edge first: nets whose spans do
# not overlap share a line.
proc pack {k direction nets start} {
    set spans {}
    foreach net $nets {lappend spans [concat $net [span $k $direction $net]]}
    set lines {}
    foreach item [lsort -integer -index 1 $spans] {
        lassign $item net lo hi
        set placed 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            lassign [lindex $lines $i] end height members
            if {$lo > $end + 100} {
                lset lines $i [list $hi [expr {max($height, [track_width $net])}] [concat $members $net]]
                set placed 1
                break
            }
        }
        if {!$placed} {lappend lines [list $hi [track_width $net] [list $net]]}
    }
    set y $start
    set out {}
    foreach line $lines {
        lassign $line end height members
        foreach net $members {lappend out $net [expr {$y + $height / 2}] $direction}
        set y [expr {$y + $height + $::spacing}]
    }
    return [list $out $y]
}

set y 0
for {set k 0} {$k <= $nrows} {incr k} {
    lassign [pack $k up $lower($k) [expr {$y + $margin}]] low top
    lassign [pack $k down $upper($k) [expr {$top + $margin}]] high top
    set tracks($k) [concat $low $high]
    set y [expr {$top + $margin}]
    if {$k < $nrows} {
        set row_base($k) $y
        set y [expr {$y + $row_height($k)}]
    }
}
set block_top $y
foreach net [dict keys $trunk] {
    set ys {}
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach {name ty direction} $tracks($k) {
            if {$name eq $net} {lappend ys $ty}
        }
    }
    dict set halves $net $ys
}

# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

load $topcell -silent
units internal

proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# instances and their own additions
for {set k 0} {$k < $nrows} {incr k} {
    foreach placed [lindex $placement $k] {
        lassign $placed instance key ox oy nets
        set px $ox
        set py [expr {$row_base($k) + $oy}]
        box values 0 0 0 0
        getcell $made($key) child 0 0 parent $px $py
        identify $instance
        foreach extra [lindex $geometry($key) 2] {
            lassign $extra layer rect
            lassign $rect x1 y1 x2 y2
            paint_box $layer [expr {$px + $x1}] [expr {$py + $y1}] [expr {$px + $x2}] [expr {$py + $y2}]
        }
    }
}

# joints between resistor segments
dict for {net pads} $bridges {
    lassign [lindex $pads 0] ax1 ay1 ax2 ay2 k
    lassign [lindex $pads 1] bx1 by1 bx2 by2
    paint_box metal2 [expr {min($ax1, $bx1)}] [expr {$row_base($k) + $ay1}] \
                     [expr {max($ax2, $bx2)}] [expr {$row_base($k) + $ay2}]
}

# stubs with their vias
foreach stub $stubs {
    lassign $stub k channel direction net x1 x2 y layer instance
    set ty {}
    foreach {name track_y track_direction} $tracks($channel) {
        if {$name eq $net && $track_direction eq $direction} {set ty $track_y}
    }
    if {$direction eq "up"} {
        set y [expr {$row_base($k) + $y}]
        set ya $y
        set yb [expr {$ty + 30}]
    } else {
        set y [expr {$row_base($k) + $y}]
        set ya [expr {$ty - 30}]
        set yb $y
    }
    set xc [expr {($x1 + $x2) / 2}]
    if {$layer eq "m2"} {
        paint_box metal2 $x1 $ya $x2 $yb
        paint_box via2 [expr {$xc - 20}] [expr {$ty - 20}] [expr {$xc + 20}] [expr {$ty + 20}]
    } else {
        paint_box metal4 $x1 $ya $x2 $yb
        paint_box via3 [expr {$xc - 20}] [expr {$ty - 20}] [expr {$xc + 20}] [expr {$ty + 20}]
    }
}

# tracks, trunks and their vias
set labelled {}
for {set k 0} {$k <= $nrows} {incr k} {
    foreach {net ty direction} $tracks($k) {
        set w [track_width $net]
        lassign [span $k $direction $net] lo hi
        if {[dict exists $trunk $net]} {
            set tx [dict get $trunk $net]
            set tw [trunk_width $net]
            set vw [expr {max(40, $tw - 40)}]
            set vh [expr {max(40, $w - 40)}]
            paint_box metal3 $lo [expr {$ty - $w / 2}] $hi [expr {$ty + $w / 2}]
            paint_box via3 [expr {$tx - $vw / 2}] [expr {$ty - $vh / 2}] [expr {$tx + $vw / 2}] [expr {$ty + $vh / 2}]
        } else {
            paint_box metal3 $lo [expr {$ty - $w / 2}] $hi [expr {$ty + $w / 2}]
        }
        if {$net in $ports && $net ni $labelled} {
            box values $lo [expr {$ty - $w / 2}] [expr {$lo + 100}] [expr {$ty + $w / 2}]
            label $net c metal3
            port make
            lappend labelled $net
        }
    }
}
foreach net [dict keys $trunk] {
    set ys [dict get $halves $net]
    set tx [dict get $trunk $net]
    set tw [trunk_width $net]
    set w [track_width $net]
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - $w / 2 - 40}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + $w / 2 + 40}]
    paint_box metal4 [expr {$tx - $tw / 2}] $ylo [expr {$tx + $tw / 2}] $yhi
}

# ------------------------------------------------------------------------------
#  Substrate ring
# ------------------------------------------------------------------------------
# A p+ ring around the block, tied to vss through its own via stack.

set rx1 -1000
set ry1 -1000
set rx2 [expr {$block_right + 700}]
set ry2 [expr {$block_top + 1000}]
foreach side [list \
        [list $rx1 $ry1 $rx2 [expr {$ry1 + 200}]] \
        [list $rx1 [expr {$ry2 - 200}] $rx2 $ry2] \
        [list $rx1 $ry1 [expr {$rx1 + 200}] $ry2] \
        [list [expr {$rx2 - 200}] $ry1 $rx2 $ry2]] {
    lassign $side x1 y1 x2 y2
    paint_box psubdiff $x1 $y1 $x2 $y2
    paint_box psubdiffcont [expr {$x1 + 60}] [expr {$y1 + 60}] [expr {$x2 - 60}] [expr {$y2 - 60}]
}

# ring to the lowest vss track, on the ring's left side
set vy {}
for {set k 0} {$k <= $nrows && $vy eq ""} {incr k} {
    foreach {net ty direction} $tracks($k) {
        if {$net eq "vss" && $vy eq ""} {
            set vy $ty
            lassign [span $k $direction vss] vlo vhi
        }
    }
}
paint_box metal3 [expr {$rx1 + 180}] [expr {$vy - 150}] $vlo [expr {$vy + 150}]
paint_box via2 [expr {$rx1 + 200}] [expr {$vy - 20}] [expr {$rx1 + 240}] [expr {$vy + 20}]
paint_box metal2 [expr {$rx1 + 190}] [expr {$vy - 30}] [expr {$rx1 + 350}] [expr {$vy + 30}]
paint_box via1 [expr {$rx1 + 300}] [expr {$vy - 20}] [expr {$rx1 + 340}] [expr {$vy + 20}]
paint_box metal1 [expr {$rx1 + 100}] [expr {$vy - 60}] [expr {$rx1 + 420}] [expr {$vy + 60}]

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

# track list for review: channel, half, net, y, x from, x to (um)
set file [open $topcell.tracks w]
for {set k 0} {$k <= $nrows} {incr k} {
    foreach {net ty direction} $tracks($k) {
        lassign [span $k $direction $net] lo hi
        puts $file [format "%2d %-4s %-10s %9.3f %9.3f %9.3f" $k $direction $net \
                        [expr {$ty * 0.005}] [expr {$lo * 0.005}] [expr {$hi * 0.005}]]
    }
}
dict for {net tx} $trunk {
    puts $file [format "trunk %-10s %9.3f" $net [expr {$tx * 0.005}]]
}
close $file

select top cell
save $topcell
gds write $topcell.gds
quit -noprompt
