// ---------------------------------------------------------------------------
// stress_list.rs: every stress source is signed off
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::Path;

// The stress configuration must list exactly the sources in tests/cases/layout/, so that none is built unjudged.
#[test]
fn the_stress_configuration_lists_every_source() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut sources = BTreeSet::new();
    for entry in std::fs::read_dir(root.join("tests/cases/layout")).unwrap() {
        let name = entry.unwrap().file_name().to_string_lossy().to_string();
        if let Some(cell) = name.strip_suffix(".sp") {
            sources.insert(cell.to_string());
        }
    }
    let text = std::fs::read_to_string(root.join("signoff/stress.toml")).unwrap();
    let config: toml::Value = toml::from_str(&text).unwrap();
    let listed: BTreeSet<String> = config["library"]["cells"]
        .as_array()
        .expect("signoff/stress.toml has no library.cells")
        .iter()
        .map(|cell| cell.as_str().unwrap().to_string())
        .collect();
    assert!(sources.len() >= 10, "{:?}", sources);
    assert_eq!(sources, listed);
}
