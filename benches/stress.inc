*ng_script
*******************************************************************************
* stress.inc  terminal-pair voltages of every listed lv device
*******************************************************************************
* A deck sources this file after each of its runs, then once more with stress_report set to
* print the figures. Before a run's call the deck may set stress_win to the settled windows of
* that run, as start and end times in pairs, and unset it for a run that has none. The nodes
* below must be saved (benches/vco_tank_stimulus.inc saves them); a missing node is an ngspice
* error and leaves the figures unprinted.
.control

if $?stress_report
  *==== figures over every run so far ==========================================
  if (stress_bad eq 0) & (stress_all ge 0)
    let stress_v = stress_all
    echo "stress_v = $&stress_v"
    echo "stress_v worst device: $stress_all_dev"
    set stress_line = ""
    let stress_j = 0
    foreach stress_gn $stress_groups
      if stress_grp[stress_j] ge 0
        let stress_x = stress_grp[stress_j]
        set stress_line = "$stress_line $stress_gn $&stress_x"
      end
      let stress_j = stress_j + 1
    end
    echo "stress_v by group (V):$stress_line"
    if stress_set ge 0
      let stress_margin_v = 1.6 - stress_set
      echo "stress_margin_v = $&stress_margin_v"
      echo "stress_margin_v worst device, settled windows: $stress_set_dev"
    end
  else
    echo "stress: a node was missing or no run was measured; no figure printed"
  end
  unset stress_report
else

  *==== accumulators, kept in the const plot across the deck's runs ============
  if $?stress_init eq 0
    set stress_init
    set stress_plot = $curplot
    set stress_groups = ( pair replica tail bank varactor buffer divider regulator )
    setplot const
    let stress_all = -1
    let stress_set = -1
    let stress_bad = 0
    let stress_grp = 0*vector(8) - 1
    setplot $stress_plot
    set stress_all_dev = none
    set stress_set_dev = none
  end

  *==== devices: group, name, drain, gate, source, bulk =========================
  * One line a device; gnd stands for VSS (0), the NMOS bulk. Groups: pair replica tail bank
  * varactor buffer divider regulator.
  set stress_list = ( pair      M1        tp               xtank.xcore.gp   xtank.xcore.cs   gnd )
  set stress_list = ( $stress_list pair      M2        tn               xtank.xcore.gn   xtank.xcore.cs   gnd )
  set stress_list = ( $stress_list replica   MR1       xtank.rep        xtank.xcore.gp   xtank.xcore.csr  gnd )
  set stress_list = ( $stress_list replica   MR2       xtank.rep        xtank.xcore.gn   xtank.xcore.csr  gnd )
  set stress_list = ( $stress_list tail      MT        xtank.xcore.cs   xtank.rep        gnd              gnd )
  set stress_list = ( $stress_list tail      MTR       xtank.xcore.csr  xtank.rep        gnd              gnd )

  * bank switches and the off-state inverters, whose PMOS source and well sit at VBIAS
  set stress_list = ( $stress_list bank      SW0       xtank.xcore.a0   b0               xtank.xcore.bn0  gnd )
  set stress_list = ( $stress_list bank      SW1       xtank.xcore.a1   b1               xtank.xcore.bn1  gnd )
  set stress_list = ( $stress_list bank      SW2       xtank.xcore.a2   b2               xtank.xcore.bn2  gnd )
  set stress_list = ( $stress_list bank      SW3       xtank.xcore.a3   b3               xtank.xcore.bn3  gnd )
  set stress_list = ( $stress_list bank      IP0       xtank.xcore.bb0  b0               xtank.vbias      xtank.vbias )
  set stress_list = ( $stress_list bank      IN0       xtank.xcore.bb0  b0               gnd              gnd )
  set stress_list = ( $stress_list bank      IP1       xtank.xcore.bb1  b1               xtank.vbias      xtank.vbias )
  set stress_list = ( $stress_list bank      IN1       xtank.xcore.bb1  b1               gnd              gnd )
  set stress_list = ( $stress_list bank      IP2       xtank.xcore.bb2  b2               xtank.vbias      xtank.vbias )
  set stress_list = ( $stress_list bank      IN2       xtank.xcore.bb2  b2               gnd              gnd )
  set stress_list = ( $stress_list bank      IP3       xtank.xcore.bb3  b3               xtank.vbias      xtank.vbias )
  set stress_list = ( $stress_list bank      IN3       xtank.xcore.bb3  b3               gnd              gnd )

  set stress_list = ( $stress_list varactor  MVP       vtune            xtank.xvar.gvp   vtune            gnd )
  set stress_list = ( $stress_list varactor  MVN       vtune            xtank.xvar.gvn   vtune            gnd )

  * LO buffer input pair and tail
  set stress_list = ( $stress_list buffer    BUF.M1    lon              xtank.xbuf.gp    xtank.xbuf.s     gnd )
  set stress_list = ( $stress_list buffer    BUF.M2    lop              xtank.xbuf.gn    xtank.xbuf.s     gnd )
  set stress_list = ( $stress_list buffer    BUF.MT    xtank.xbuf.s     nb               gnd              gnd )

  * clock pairs of the first CML latches on LOP/LON: the external divider (xdx) and the
  * prescaler's first stage (xdp); the master clocks on LOP, the slave on LON
  set stress_list = ( $stress_list divider   DX.MA.M5  xdx.xma.sa       lop              xdx.xma.t        gnd )
  set stress_list = ( $stress_list divider   DX.MA.M6  xdx.xma.sb       lon              xdx.xma.t        gnd )
  set stress_list = ( $stress_list divider   DX.SL.M5  xdx.xsl.sa       lon              xdx.xsl.t        gnd )
  set stress_list = ( $stress_list divider   DX.SL.M6  xdx.xsl.sb       lop              xdx.xsl.t        gnd )
  set stress_list = ( $stress_list divider   DP.MA.M5  xdp.xma.sa       lop              xdp.xma.t        gnd )
  set stress_list = ( $stress_list divider   DP.MA.M6  xdp.xma.sb       lon              xdp.xma.t        gnd )
  set stress_list = ( $stress_list divider   DP.SL.M5  xdp.xsl.sa       lon              xdp.xsl.t        gnd )
  set stress_list = ( $stress_list divider   DP.SL.M6  xdp.xsl.sb       lop              xdp.xsl.t        gnd )

  *==== regulator (tank_reg): the devices on VCT and the pass device's gate ======
  set stress_list = ( $stress_list regulator REG.MP    xtank.vct        xtank.xreg.g     vdd              vdd )
  set stress_list = ( $stress_list regulator REG.MD    xtank.xreg.g     xtank.xreg.g     vdd              vdd )
  set stress_list = ( $stress_list regulator REG.M3    xtank.xreg.g     xtank.xreg.x     gnd              gnd )
  set stress_list = ( $stress_list regulator REG.MB    xtank.xreg.n2    xtank.vct        xtank.xreg.t     gnd )
  set stress_list = ( $stress_list regulator REG.MA    xtank.xreg.n1    xtank.vref       xtank.xreg.t     gnd )
  set stress_list = ( $stress_list regulator REG.CD    gnd              xtank.vct        gnd              gnd )
  set stress_list = ( $stress_list regulator REG.SUL   xtank.vct        xtank.xreg.d     gnd              gnd )
  set stress_list = ( $stress_list regulator REG.SV    xtank.vct        xtank.xreg.enb   gnd              gnd )

  *==== settled windows of this run =============================================
  let gnd = 0*time
  let stress_msk = 0*time
  let stress_nwin = 0
  if $?stress_win
    let stress_i = 0
    foreach stress_t $stress_win
      if stress_i eq 0
        let stress_ta = $stress_t
        let stress_i = 1
      else
        let stress_msk = stress_msk + ((time ge stress_ta) & (time le $stress_t))
        let stress_nwin = stress_nwin + 1
        let stress_i = 0
      end
    end
    let stress_msk = stress_msk gt 0
  end

  *==== largest of the six terminal pairs of each device ========================
  set stress_pairs = ( V_DS V_GS V_GD V_DB V_SB V_GB )
  let stress_run = -1
  let stress_runs = -1
  set stress_run_dev = none
  set stress_runs_dev = none
  let stress_k = 0
  foreach stress_w $stress_list
    if stress_k eq 0
      set stress_g = $stress_w
    end
    if stress_k eq 1
      set stress_n = $stress_w
    end
    if stress_k eq 2
      set stress_d = $stress_w
    end
    if stress_k eq 3
      set stress_gt = $stress_w
    end
    if stress_k eq 4
      set stress_s = $stress_w
    end
    if stress_k eq 5
      set stress_b = $stress_w
      * a missing node leaves its entry at -1
      let stress_p = 0*vector(6) - 1
      let stress_p[0] = vecmax(abs(v($stress_d) - v($stress_s)))
      let stress_p[1] = vecmax(abs(v($stress_gt) - v($stress_s)))
      let stress_p[2] = vecmax(abs(v($stress_gt) - v($stress_d)))
      let stress_p[3] = vecmax(abs(v($stress_d) - v($stress_b)))
      let stress_p[4] = vecmax(abs(v($stress_s) - v($stress_b)))
      let stress_p[5] = vecmax(abs(v($stress_gt) - v($stress_b)))
      if vecmin(stress_p) lt 0
        let stress_bad = stress_bad + 1
        echo "stress: a node of $stress_n is missing"
      end
      let stress_pm = vecmax(stress_p)
      let stress_j = 0
      foreach stress_pn $stress_pairs
        if stress_p[stress_j] eq stress_pm
          set stress_pw = $stress_pn
        end
        let stress_j = stress_j + 1
      end
      if stress_pm gt stress_run
        let stress_run = stress_pm
        set stress_run_dev = "$stress_n:$stress_pw"
      end

      * group
      let stress_gi = -1
      let stress_j = 0
      foreach stress_gn $stress_groups
        strcmp stress_cmp $stress_g $stress_gn
        if $stress_cmp eq 0
          let stress_gi = stress_j
        end
        let stress_j = stress_j + 1
      end
      if stress_gi lt 0
        let stress_bad = stress_bad + 1
        echo "stress: $stress_n names no known group ($stress_g)"
      else
        if stress_pm gt stress_grp[stress_gi]
          let stress_grp[stress_gi] = stress_pm
        end
      end

      * settled windows only
      if stress_nwin gt 0
        let stress_q = 0*vector(6)
        let stress_q[0] = vecmax(abs(v($stress_d) - v($stress_s))*stress_msk)
        let stress_q[1] = vecmax(abs(v($stress_gt) - v($stress_s))*stress_msk)
        let stress_q[2] = vecmax(abs(v($stress_gt) - v($stress_d))*stress_msk)
        let stress_q[3] = vecmax(abs(v($stress_d) - v($stress_b))*stress_msk)
        let stress_q[4] = vecmax(abs(v($stress_s) - v($stress_b))*stress_msk)
        let stress_q[5] = vecmax(abs(v($stress_gt) - v($stress_b))*stress_msk)
        let stress_qm = vecmax(stress_q)
        let stress_j = 0
        foreach stress_pn $stress_pairs
          if stress_q[stress_j] eq stress_qm
            set stress_qw = $stress_pn
          end
          let stress_j = stress_j + 1
        end
        if stress_qm gt stress_runs
          let stress_runs = stress_qm
          set stress_runs_dev = "$stress_n:$stress_qw"
        end
      end
      let stress_k = -1
    end
    let stress_k = stress_k + 1
  end

  *==== this run into the accumulators ==========================================
  if stress_run gt stress_all
    let stress_all = stress_run
    set stress_all_dev = "$stress_run_dev"
  end
  if stress_runs gt stress_set
    let stress_set = stress_runs
    set stress_set_dev = "$stress_runs_dev"
  end
  if stress_nwin gt 0
    echo "stress run: largest $&stress_run V at $stress_run_dev, settled $&stress_runs V at $stress_runs_dev"
  else
    echo "stress run: largest $&stress_run V at $stress_run_dev"
  end
end
.endc
