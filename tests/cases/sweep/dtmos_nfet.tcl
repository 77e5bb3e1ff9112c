# Device list: one DTMOS nfet
variants {
    nfet {
        model sky130_fd_pr__nfet_01v8_lvt
        sizes {{4 0.35}}
    }
}
bodies {dtmos}
diffusion 0.29
transfer {from -0.6 to 0.9 step 0.005 vds 0.4}
output {from 0.1 to 0.8 step 0.01 currents {1e-9 1e-8}}
noise {current 1e-9 from 0.1 to 1e4 points 10}
thermal {currents {1e-11 1e-10} from 1e3 to 1e5 points 5}
mismatch {current 1e-9 copies 40 seed 1 window 0.1 step 0.005}
options {gmin=1e-15 abstol=1e-16}
