//! Kit check: the command's delay against a deck of the test's own

use moat_watch::kit_check::read_rows;
use std::path::{Path, PathBuf};
use std::process::Command;

fn pdk() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must name the kit"))
}

/// Run `moat-watch kit` on DFFHQNx1's plain view at tt and return its standard error.
fn kit_run(dir: &Path) -> String {
    let out = dir.join("kit");
    let cache = dir.join("cache");
    let output = Command::new(env!("CARGO_BIN_EXE_moat-watch"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["kit", "--cells", "DFFHQNx1", "--views", "plain", "--corners", "tt", "--jobs", "3"])
        .arg("--out")
        .arg(&out)
        .arg("--cache")
        .arg(&cache)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    eprint!("{stderr}");
    print!("{}", String::from_utf8_lossy(&output.stdout));
    assert!(output.status.success(), "moat-watch kit failed");
    stderr
}

/// Write DFFHQNx1's devices flat at the top level, each as the OSDI model's instance.
fn flat_devices() -> String {
    let cdl = std::fs::read_to_string(pdk().join("asap7/netlist/asap7sc7p5t_28_R.cdl")).unwrap();
    let start = cdl.find(".SUBCKT DFFHQNx1_ASAP7_75t_R ").expect("DFFHQNx1 in the kit netlist");
    let mut lines = String::new();
    for line in cdl[start..].lines().skip(1).take_while(|l| !l.starts_with(".ENDS")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, drain, gate, source, bulk, model, ..] = words[..] else { panic!("device line {line}") };
        let keep: Vec<&str> = words[6..].iter().copied().filter(|w| w.starts_with("l=") || w.starts_with("nfin=")).collect();
        let node = |n: &str| if ["CLK", "D", "QN", "VDD", "VSS"].contains(&n) { n.to_lowercase() } else { format!("ff_{n}") };
        lines.push_str(&format!("N{name} {} {} {} {} {model} {}\n", node(drain), node(gate), node(source), node(bulk), keep.join(" ")));
    }
    lines
}

/// PreDriver20.5 at 20 ps, from the kit's TT RVT SEQ Liberty (line 124, the third row), as ps and share
const PREDRIVER_20PS: [(f64, f64); 17] = [
    (0.0, 0.0),
    (1.5, 0.03),
    (2.5, 0.1),
    (3.375, 0.158744),
    (4.375, 0.221271),
    (5.375, 0.279374),
    (6.375, 0.333513),
    (7.375, 0.3841),
    (8.5, 0.437223),
    (10.75, 0.533203),
    (12.0, 0.58153),
    (13.25, 0.626864),
    (16.0, 0.717883),
    (19.0, 0.806555),
    (22.5, 0.9),
    (24.875, 0.958983),
    (26.625, 1.0),
];

/// Write a clock of rising edges at the given times, each falling again 150 ps later.
fn clock_points(rises: &[f64]) -> String {
    let mut points = vec!["0 0".to_string()];
    for &t in rises {
        for (dt, share) in PREDRIVER_20PS {
            points.push(format!("{}p {}", t + dt, 0.7 * share));
        }
        for (dt, share) in PREDRIVER_20PS {
            points.push(format!("{}p {}", t + 150.0 + dt, 0.7 * (1.0 - share)));
        }
    }
    points.join(" ")
}

#[test]
fn a_deck_of_the_tests_own_agrees_with_the_kit_command_on_dffhqnx1_rising_qn() {
    let dir = tempfile::tempdir().unwrap();
    eprintln!("kit: DFFHQNx1 plain tt, first run");
    kit_run(dir.path());
    eprintln!("kit: the same again, from the cache");
    let again = kit_run(dir.path());
    assert!(again.contains("simulated 0, cached 2"), "the second run did not replay from the cache");

    let rows = read_rows(&dir.path().join("kit/kit.csv")).unwrap();
    let row = rows.iter().find(|r| r.pin == "QN" && r.edge == "rise").expect("a row of QN rising");
    assert_eq!((row.cell.as_str(), row.view.as_str(), row.timing_type.as_str()), ("DFFHQNx1", "plain", "rising_edge"));
    assert_eq!(row.table_ps, 64.6866);

    // Capture D = 1 at 100 ps and D = 0 at 500 ps; no start levels are given, the first capture writes the state
    let deck = format!(
        "* DFFHQNx1 clock to QN, rising QN, written by the test\n\
         .include {card}\n\
         .option reltol=1e-4 abstol=1e-12 method=gear\n\
         .temp 25\n\
         {devices}\
         vsupply vdd 0 0.7\n\
         vground vss 0 0\n\
         vclock clk 0 PWL({clock})\n\
         vdata d 0 PWL(0 0.7 300p 0.7 325p 0 )\n\
         cout qn 0 2.88f\n\
         .tran 0.5p 900p 0 0.5p\n\
         .measure tran tpd trig v(clk) val=0.35 rise=2 targ v(qn) val=0.35 rise=1 td=500p\n\
         .end\n",
        card = pdk().join("asap7/models/ngspice/7nm_TT.pm").display(),
        devices = flat_devices(),
        clock = clock_points(&[100.0, 500.0]),
    );
    let run = dir.path().join("own");
    std::fs::create_dir_all(&run).unwrap();
    std::fs::write(run.join(".spiceinit"), format!("osdi {}\nset num_threads=1\n", pdk().join("asap7/models/osdi/bsimcmg.osdi").display())).unwrap();
    std::fs::write(run.join("own.sp"), &deck).unwrap();
    eprintln!("own deck: {}", run.join("own.sp").display());
    let output = Command::new("ngspice").arg("-b").arg("own.sp").current_dir(&run).output().unwrap();
    let log = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "ngspice failed:\n{log}{}", String::from_utf8_lossy(&output.stderr));

    // Read `tpd = 3.7e-11 targ= ... trig= ...`
    let line = log.lines().find(|l| l.trim_start().starts_with("tpd ")).unwrap_or_else(|| panic!("no tpd in the log:\n{log}"));
    let own_ps = line.split_whitespace().nth(2).unwrap().parse::<f64>().unwrap() * 1e12;
    let differ = (own_ps / row.simulated_ps - 1.0) * 100.0;
    eprintln!("kit command {:.3} ps, own deck {own_ps:.3} ps, {differ:+.3}%", row.simulated_ps);
    assert!(differ.abs() < 1.0, "the own deck gives {own_ps:.3} ps, the kit command {:.3} ps", row.simulated_ps);
}

/// Run `moat-watch kit --signoff` at tt on DFFHQNx1 with the given sign-off netlist.
fn signoff_run(dir: &Path, netlist: &Path) -> std::process::Output {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    Command::new(env!("CARGO_BIN_EXE_moat-watch"))
        .current_dir(root)
        .args(["kit", "--signoff", "--cells", "DFFHQNx1", "--jobs", "2", "--cache"])
        .arg(dir.join("cache"))
        .env("SIGNOFF_CORNER", "tt")
        .env("SIGNOFF_HEADER", root.join("tests/fixtures/signoff_header_tt.spice"))
        .env("SIGNOFF_NETLIST", netlist)
        .env("SIGNOFF_DIR", dir)
        .output()
        .unwrap()
}

#[test]
fn the_signoff_bench_takes_the_cells_of_its_netlist_and_prints_four_figures() {
    let dir = tempfile::tempdir().unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));

    // Write DFFHQNx1 alone from the bench's fixture netlist
    let cell = moat_watch::netlist::read_subckt(&root.join("tests/fixtures/signoff_cells.spice"), "DFFHQNx1_ASAP7_75t_R").unwrap();
    let netlist = dir.path().join("cells.spice");
    std::fs::write(&netlist, cell.canonical_text()).unwrap();
    eprintln!("kit --signoff at tt on {}", netlist.display());
    let output = signoff_run(dir.path(), &netlist);
    let stdout = String::from_utf8_lossy(&output.stdout);
    eprint!("{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{stdout}");
    let names: Vec<&str> = stdout.lines().map(|l| l.split(" = ").next().unwrap()).collect();
    assert_eq!(names, ["arcs_extracted", "median_error_pct_extracted", "worst_error_pct_extracted", "median_error_pct_plain"], "{stdout}");
    assert!(stdout.contains("arcs_extracted = 2\n"), "{stdout}");
    assert!(dir.path().join("kit/kit.csv").is_file());

    // A netlist of another cell is refused, naming the netlist and the cell
    let cell = moat_watch::netlist::read_subckt(&root.join("tests/fixtures/signoff_cells_other.spice"), "DFFHQx4_ASAP7_75t_R").unwrap();
    let other = dir.path().join("other.spice");
    std::fs::write(&other, cell.canonical_text()).unwrap();
    eprintln!("kit --signoff at tt on {}", other.display());
    let output = signoff_run(dir.path(), &other);
    let stderr = String::from_utf8_lossy(&output.stderr);
    eprint!("{stderr}");
    assert!(!output.status.success());
    assert!(stderr.contains("other.spice: cell DFFHQx4_ASAP7_75t_R is not one the kit check was asked for"), "{stderr}");
}
