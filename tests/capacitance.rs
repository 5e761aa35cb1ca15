use std::path::Path;
use tilk::measure::Waveform;

#[test]
fn probe() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = std::env::temp_dir().join(format!("tilk_capacitance_probe_{}", std::process::id()));
    let (rise, fall) = tilk::characterize::input_capacitance(root, &folder, "sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "tt_025C_1v80", "A").unwrap();
    println!("rise {rise:e} fall {fall:e} folder {}", folder.display());
    let wave = Waveform::read(&folder.join("capacitance")).unwrap();
    let end = *wave.time().last().unwrap();
    println!("n {} end {end:e}", wave.time().len());
    println!("int high {:e} int low {:e}", wave.integral("i(vin)", 0.0, 2.02e-9).unwrap(), wave.integral("i(vin)", 2.02e-9, end).unwrap());
    println!("{:?}", tilk::characterize::input_charge(&wave, "v(y)", 1.8, 2.02e-9));
}
