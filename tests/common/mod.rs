use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

/// Every file and folder under `folder`, with the bytes of each file.
#[allow(dead_code)]
pub fn tree(folder: &Path) -> BTreeMap<PathBuf, Option<Vec<u8>>> {
    let mut found = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        for entry in fs::read_dir(&current).unwrap() {
            let path = entry.unwrap().path();
            let relative = path.strip_prefix(folder).unwrap().to_path_buf();
            if fs::symlink_metadata(&path).unwrap().is_dir() {
                found.insert(relative, None);
                pending.push(path);
            } else {
                found.insert(relative, Some(fs::read(&path).unwrap()));
            }
        }
    }
    found
}

/// Whether `ratio`, a measured figure over its prediction, lies within `band` of 1.
#[allow(dead_code)]
pub fn within(ratio: f64, band: f64) -> bool {
    ratio.is_finite() && (ratio - 1.0).abs() <= band
}

/// Fails a test that a known miss keeps failing. The runner of the listed misses looks for
/// this prefix, so that a case that could not reach its figure is not taken for a miss.
#[allow(dead_code)]
pub fn known_miss(misses: &[String], what: &str) {
    assert!(misses.is_empty(), "known miss: {what}: {}", misses.join(", "));
}

/// The predicted figures, checking that each line is a comment or `name = number`.
#[allow(dead_code)]
pub fn figures(path: &Path) -> BTreeMap<String, f64> {
    let text = fs::read_to_string(path).unwrap();
    let mut found = BTreeMap::new();
    for line in text.lines() {
        if line.starts_with("# ") {
            continue;
        }
        let (name, value) = line
            .split_once(" = ")
            .unwrap_or_else(|| panic!("{}: '{line}' is not a comment or name = number", path.display()));
        let named = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.');
        assert!(named, "{}: '{name}' is not a name", path.display());
        let number: f64 = value
            .parse()
            .unwrap_or_else(|_| panic!("{}: '{value}' is not a number", path.display()));
        assert!(number.is_finite(), "{}: {line}", path.display());
        assert!(
            found.insert(name.to_string(), number).is_none(),
            "{}: {name} twice",
            path.display()
        );
    }
    found
}
