from hydex import spice
from benches.model.common import echoed, instance, simulate

BIAS_EN_S = 0.2e-6
BIAS_STOP_S = 1.2e-6


def bias_deck(vdd, ports):
    """Bias enabled through an inverter, each output into a diode-connected PMOS like its mirror."""
    lines = [
        "hydex_bias start-up for the loop model",
        spice.header_and_cells(),
        "vsup vdd 0 {vdd}",
        f"ven_in enin 0 pulse(0 {vdd} {BIAS_EN_S:.4e} 1n 1n 10u 20u)",
        "rven enin enin_r 1k",
        "xinvp en_b enin_r vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xinvn en_b enin_r 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "xinv2p en en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xinv2n en en_b 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        instance("xdut", "hydex_bias", ports["hydex_bias"],
                 {"vdd": "vdd", "vss": "0", "en": "en", "i_cp": "cp", "i_vco": "vco", "i_cml1": "cml1",
                  "i_cml2": "cml2", "i_buf": "buf"}),
        "vmcp vdd acp 0",
        "xlcp cp cp acp vdd sg13_lv_pmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u",
        "vmvco vdd avco 0",
        "xlvco vco vco avco vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.2p as=3.2p pd=10.4u ps=10.4u",
        "vmcml1 vdd acml1 0",
        "xlcml1 cml1 cml1 acml1 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u",
        "vmcml2 vdd acml2 0",
        "xlcml2 cml2 cml2 acml2 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u",
        "vmbuf vdd abuf 0",
        "xlbuf buf buf abuf vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 0.5n {BIAS_STOP_S:.4e}",
        f"meas tran final avg i(vmvco) from={BIAS_STOP_S - 0.1e-6:.4e} to={BIAS_STOP_S:.4e}",
        f"meas tran en_rise when v(en)={vdd / 2} rise=1",
        "let target = 0.9*final",
        "meas tran ready when i(vmvco)=$&target rise=1",
        "let start = ready - en_rise",
        'echo "bias_start = $&start"',
        'echo "bias_final = $&final"',
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def measure(vdd, ports, folder):
    cpu = simulate(bias_deck(vdd, ports), folder / "bias", name="bias")
    return echoed(folder / "bias/bias.log", ["bias_start"])["bias_start"], cpu
