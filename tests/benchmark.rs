use std::path::Path;

use uptic::benchmark;
use uptic::config::Config;
use uptic::kit::Kit;
use uptic::pool::Engine;

#[test]
fn two_points_of_inv_1_agree_in_the_session_and_in_fresh_processes() {
    let config = Config::read(Path::new("uptic.toml")).unwrap();
    let root =
        std::env::var("PDK_ROOT").expect("PDK_ROOT must name the folder of sky130A; this test simulates its cells");
    let kit =
        Kit::locate(Path::new(&root), &config.kit.pdk, &config.kit.library, &config.kit.header, &config.kit.models)
            .unwrap();
    let folder = std::env::temp_dir().join(format!("uptic-benchmark-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    let engine = Engine::new(Path::new(env!("CARGO_BIN_EXE_uptic")), &folder, &folder.join("cache")).unwrap();

    let report = benchmark::run(&config, &kit, &engine, "tt_025C_1v20", "sky130_fd_sc_hd__inv_1", 2).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    eprintln!("{}", report.table());

    assert_eq!(report.points.len(), 2);
    assert!(report.load_seconds > 0.0);
    for point in &report.points {
        assert!(point.session_seconds > 0.0 && point.fresh_seconds > 0.0 && point.analysis_seconds > 0.0, "{point:?}");
        assert!(point.session.time_points > 0);
        assert_eq!(point.session, point.fresh);
    }
    assert_ne!(report.points[0].session, report.points[1].session, "the two points ran the same deck");
}
