def draw(block):
    # LINGER, DELAY AND TARGET CAPACITORS
    block.row(["Xstayc_1", "Xstayc_2", "Xstayc_3", "Xstayc_4", "Xdelayc"])
    block.row(["Xtargetc_1", "Xtargetc_2", "Xtargetc_3", "Xtargetc_4"], gates="up", shared=True)

    # DIVIDER, LINGER, DELAY AND BIAS RESISTORS WITH THEIR NMOS
    # Every other unit of a chain is flipped, so each net between two units has one track
    divider = [f"Xdiv{index}" for index in range(1, 13)]
    linger = [f"Xstayr{half}_{index}" for half in (1, 2) for index in range(1, 5)]
    delay = [f"Xdelayr_{index}" for index in range(1, 5)]
    bias = ["Xbiasr1", "Xbiasr2"]
    chains = [divider, linger, delay, bias]
    block.row(["tap", "Xdivpd", "Xdivcut", "Xcodenine", *divider, "tap", *bias, "Xlevel", "Xlevoff", "tap",
               *linger, *delay, "tap", "Xdelayoff", "Xkeepn1", "Xkeepn2", "Xlaten1", "Xlaten2", "Xrepn", "tap"],
              flip=[name for chain in chains for name in chain[1::2]])
    block.row(["tap", "Xdumpa", "Xfwdap", "Xrevap", "Xfwdbp", "Xrevbp", "Xnswup", "Xpgoff", "tap", "Xbiascut",
               "Xvgtcut", "Xvgtup", "Xstayon", "tap", "Xkeepp1", "Xkeepp2", "Xlatep1", "Xlatep2", "tap", "Xrepp",
               "tap"], shared=True)

    # REPLICA PAIR, STEP RESISTOR AND GATE BIAS
    # The pair's two sides alternate over two rows. The feed's copies and diode sit beside the upper
    # one, which shares the feed row's tracks for vgt and the gate line. Three of the code-9 load's
    # seven units stand among nd's copies, so that the load follows nd's gradient too.
    block.row(["tap", "dummy", "Xpaira_1", "Xpairb_1", "Xpaira_2", "Xpairb_2", "Xpaira_3", "dummy", "tap",
               "Xload1", "Xload2", "Xload3", "Xload4", "Xloadpass", "Xloadoff", "tap", "Xrt1", "Xrt2", "Xfwdan",
               "Xrevan", "Xgateaoff", "Xs7off", "tap"])
    block.row(["tap", "dummy", "Xpairb_3", "Xpaira_4", "Xpairb_4", "Xpaira_5", "Xpairb_5", "dummy", "tap",
               "Xnm1", "Xload5", "Xnm2", "Xnd", "Xload6", "Xnm3", "Xload7", "Xnsw", "Xnfoff", "tap",
               "Xvgtoff", "Xvgttopoff", "Xfwdbn", "Xrevbn", "Xgateboff", "Xdboff", "tap"])
    feed = [f"Xfeed{index}" for index in range(1, 13)]
    block.row(["tap", *feed[0:2], "Xpg1", *feed[2:4], "tap", *feed[4:6], "Xpg2", *feed[6:8], "tap",
               *feed[8:10], "Xpg3", *feed[10:12], "tap"], shared=True)

    # OUTPUT MUX AND STEP SWITCHES
    # Output k's switches stand in three columns of one pitch, the pin pair in the first and the
    # test pair side by side. The NMOS test switch sits under a well tap, because its strips
    # under the PMOS one's would need testi's track both above and below s_k's. The step and
    # reference switches come first, so that s8 runs beside quiet outputs to the left edge and
    # vgb's track stays short; next to the logic's lines, s8 took 15 fF from late_n and vgttop.
    pitch = 3.0                                       # two well taps side by side keep NBL.b
    lower, upper = ["tap", "Xrefn", "Xstepn", "Xs8off"], ["tap", "Xrefp", "Xstepp", "tap"]
    for k in range(1, 7):
        lower += [f"Xpin{k}n", f"Xs{k}off", f"Xtst{k}n"] + (["tap"] if k == 3 else [])
        upper += [f"Xpin{k}p", f"Xtst{k}p", "tap"] + (["tap"] if k == 3 else [])
    block.row(lower + ["tap"], pitch=pitch)
    block.row(upper, pitch=pitch, shared=True)

    # VP FINGER
    # Xcopy stands alone at the top, so that VP's track has no neighbour. The feed's gate line
    # swings by half a volt as the test block wakes and idles, and 22 fF from it to VP moved every
    # output by 0.29%.
    block.row(["tap", "Xcopy", "tap"])
