# Multiplier study: working point, bias sets and probes of each candidate
# Resistance and capacitance are the filter's R and C2's base capacitor.
resistance 20e6
capacitance 15e-12

# Corners of each run: the DC shift and the floors at the lowest setting,
# the stacks at the highest, and the response at the three bias sets
corners {
    shift {ff_085C_0v72 ff_085C_0v88 ss_085C_0v72 fs_085C_0v72}
    highest {ss_n40C_0v72 fs_n40C_0v72}
    response {tt_027C_0v80 ss_n40C_0v72 ff_085C_0v88}
    startup {sf_n40C_0v72 ss_n40C_0v72 ff_085C_0v88}
}
samples 40
swing 0.05

candidates {
    cmult {
        label "follower sense with common-mode loops and a folded third OTA"
        cells {cm_amp ota_sense ota_gain ota_out fold_bias cmult}
        settings {
            lowest {ib1 21e-12 ib2 0.2e-9 ib3 5e-9}
            middle {ib1 0.14e-9 ib2 0.2e-9 ib3 5e-9}
            highest {ib1 0.92e-9 ib2 0.2e-9 ib3 5e-9}
        }
        nodeset {xdut.xs.vg 0.6 xdut.xg.vg 0.6}
        gm1 {@m.xdut.xs.xf.msky130_fd_pr__nfet_01v8_lvt[gm]+@m.xdut.xs.xf.msky130_fd_pr__nfet_01v8_lvt[gmbs]}
        stage1 {v(xdut.p1)-v(xdut.n1)}
        stage2 {v(xdut.n2)-v(xdut.p2)}
        startup {(v(xdut.p1)+v(xdut.n1))/2}
        gain_level {(v(xdut.n2)+v(xdut.p2))/2}
        copy_ratio {@m.xdut.xs.xlf2.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xs.xlr2.msky130_fd_pr__nfet_01v8_lvt[id]}
        # The second OTA's pair has its bodies on its common source, so no
        # junction sits on its gates and the ratio is zero by construction.
        junction_ratio {0*@m.xdut.xs.xlf2.msky130_fd_pr__nfet_01v8_lvt[gm]}
        stacks {
            sense_sink {v(xdut.y)}
            sense_replica_sink {v(xdut.xs.r)}
            sense_loop_sink {v(xdut.xs.nc)}
            sense_follower {v(xdut.p1)-v(xdut.y)}
            sense_loop_tail {v(xdut.xs.xcm.s)}
            gain_tail {v(xdut.xg.s)}
            gain_pair {min(v(xdut.n2),v(xdut.p2))-v(xdut.xg.s)}
            gain_loop_sink {v(xdut.xg.nc)}
            gain_loop_tail {v(xdut.xg.xcm.s)}
            out_tail {v(xdut.xo.s)}
            out_pair {min(v(xdut.xo.d1),v(xdut.xo.d2))-v(xdut.xo.s)}
            out_source {v(vdd)-max(v(xdut.xo.d1),v(xdut.xo.d2))}
            out_cascode {min(v(xdut.xo.d1)-v(xdut.xo.f1),v(xdut.xo.d2)-v(x))}
            out_sink {v(x)}
            bias_reference {v(xdut.pb)}
            bias_cascode {v(xdut.pc)}
            bias_well {v(xdut.nw)}
        }
    }
    cmult_mirror {
        label "follower sense with common-mode loops and a mirror third OTA"
        cells {cm_amp ota_sense ota_gain ota_out_mirror cmult_mirror}
        settings {
            lowest {ib1 21e-12 ib2 0.2e-9 ib3 5e-9}
            middle {ib1 0.14e-9 ib2 0.2e-9 ib3 5e-9}
            highest {ib1 0.92e-9 ib2 0.2e-9 ib3 5e-9}
        }
        nodeset {xdut.xs.vg 0.6 xdut.xg.vg 0.6}
        gm1 {@m.xdut.xs.xf.msky130_fd_pr__nfet_01v8_lvt[gm]+@m.xdut.xs.xf.msky130_fd_pr__nfet_01v8_lvt[gmbs]}
        stage1 {v(xdut.p1)-v(xdut.n1)}
        stage2 {v(xdut.n2)-v(xdut.p2)}
        startup {(v(xdut.p1)+v(xdut.n1))/2}
        gain_level {(v(xdut.n2)+v(xdut.p2))/2}
        copy_ratio {@m.xdut.xs.xlf2.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xs.xlr2.msky130_fd_pr__nfet_01v8_lvt[id]}
        # The second OTA's pair has its bodies on its common source, so no
        # junction sits on its gates and the ratio is zero by construction.
        junction_ratio {0*@m.xdut.xs.xlf2.msky130_fd_pr__nfet_01v8_lvt[gm]}
        stacks {
            sense_sink {v(xdut.y)}
            sense_replica_sink {v(xdut.xs.r)}
            sense_loop_sink {v(xdut.xs.nc)}
            sense_follower {v(xdut.p1)-v(xdut.y)}
            sense_loop_tail {v(xdut.xs.xcm.s)}
            gain_tail {v(xdut.xg.s)}
            gain_pair {min(v(xdut.n2),v(xdut.p2))-v(xdut.xg.s)}
            gain_loop_sink {v(xdut.xg.nc)}
            gain_loop_tail {v(xdut.xg.xcm.s)}
            out_tail {v(xdut.xo.s)}
            out_pair {min(v(xdut.xo.d1),v(xdut.xo.d2))-v(xdut.xo.s)}
            out_source {v(vdd)-v(x)}
            out_sink {v(x)}
            out_mirror {v(vdd)-v(xdut.xo.dn)}
        }
    }
    cmult_plan {
        label "the plan: DTMOS pairs and DTMOS pfet mirrors"
        cells {ota_sense_plan ota_gain_plan ota_out_plan cmult_plan}
        settings {
            lowest {ib1 21e-12 ib2 42e-12 ib3 5e-9}
            middle {ib1 0.14e-9 ib2 0.28e-9 ib3 5e-9}
            highest {ib1 0.92e-9 ib2 1.84e-9 ib3 5e-9}
        }
        nodeset {}
        gm1 {@m.xdut.xs.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]+@m.xdut.xs.xm2.msky130_fd_pr__nfet_01v8_lvt[gmbs]}
        stage1 {v(xdut.p1)-v(xdut.n1)}
        stage2 {v(xdut.p2)-v(xdut.n2)}
        startup {(v(xdut.p1)+v(xdut.n1))/2}
        gain_level {(v(xdut.p2)+v(xdut.n2))/2}
        copy_ratio {@m.xdut.xs.xn2c.msky130_fd_pr__nfet_01v8_lvt[id]/@m.xdut.xs.xn2f.msky130_fd_pr__nfet_01v8_lvt[id]}
        junction_ratio {(@m.xdut.xg.xm1.msky130_fd_pr__nfet_01v8_lvt[gbs]+@m.xdut.xg.xm1.msky130_fd_pr__nfet_01v8_lvt[gbd])/(@m.xdut.xs.xlp.msky130_fd_pr__pfet_01v8_lvt[gm]+@m.xdut.xs.xlp.msky130_fd_pr__pfet_01v8_lvt[gmbs]+@m.xdut.xs.xlp.msky130_fd_pr__pfet_01v8_lvt[gds])}
        stacks {
            sense_tail {v(xdut.xs.s)}
            sense_pair {min(v(xdut.xs.d1),v(xdut.xs.d2))-v(xdut.xs.s)}
            sense_feedback_source {v(vdd)-v(xdut.y)}
            sense_feedback_sink {v(xdut.y)}
            sense_copy_sink {min(v(xdut.p1),v(xdut.n1))}
            sense_mirror {v(vdd)-max(v(xdut.xs.n1),v(xdut.xs.n2))}
            gain_tail {v(xdut.xg.s)}
            gain_pair {min(v(xdut.p2),v(xdut.n2))-v(xdut.xg.s)}
            out_tail {v(xdut.xo.s)}
            out_pair {min(v(xdut.xo.d1),v(xdut.xo.d2))-v(xdut.xo.s)}
            out_source {v(vdd)-v(x)}
            out_sink {v(x)}
            out_mirror {v(vdd)-v(xdut.xo.dn)}
        }
    }
}
