// ---------------------------------------------------------------------------
// layout_modules.rs: the layout steps form a pipeline of short functions
// ---------------------------------------------------------------------------

use std::path::Path;

// Modules of src/layout/ in pipeline order, shared types first; mod.rs runs them and is left out.
const PIPELINE: [&str; 9] = ["types", "grid", "fold", "order", "place", "contact", "route", "label", "check"];

const MOST_LINES: usize = 100;

// The code of a module above its tests
fn body(text: &str) -> &str {
    text.split("#[cfg(test)]").next().unwrap_or(text)
}

// Layout modules that a module's code names, through super:: or crate::layout::
fn named_modules(text: &str) -> Vec<String> {
    let mut names = Vec::new();
    for prefix in ["super::", "crate::layout::"] {
        for (start, _) in body(text).match_indices(prefix) {
            let rest = &body(text)[start + prefix.len()..];
            let name: String = rest.chars().take_while(|c| c.is_ascii_lowercase() || *c == '_').collect();
            if !name.is_empty() && rest[name.len()..].starts_with("::") && !names.contains(&name) {
                names.push(name);
            }
        }
    }
    names
}

// Every module may name only modules before it in the pipeline, so no module calls a later step and no two
// modules name each other.
fn check_order(sources: &[(&str, String)]) -> Result<(), String> {
    for (module, text) in sources {
        let position = PIPELINE.iter().position(|known| known == module).ok_or_else(|| format!("module {} is not in the pipeline list", module))?;
        for named in named_modules(text) {
            match PIPELINE.iter().position(|known| *known == named) {
                Some(other) if other < position => {}
                Some(_) => return Err(format!("{} names {}, which comes later in the pipeline", module, named)),
                None => return Err(format!("{} names {}, which is not a step of the pipeline", module, named)),
            }
        }
    }
    Ok(())
}

// Lines of each function, from its signature to the brace that closes it at the same indent
fn long_functions(name: &str, text: &str) -> Result<Vec<String>, String> {
    let lines: Vec<&str> = text.lines().collect();
    let mut found = Vec::new();
    for (start, line) in lines.iter().enumerate() {
        let trimmed = line.trim_start();
        let signature = ["fn ", "pub fn ", "pub(super) fn ", "pub(crate) fn "].iter().any(|prefix| trimmed.starts_with(prefix));
        if !signature || trimmed.ends_with(';') {
            continue;
        }
        let indent = line.len() - trimmed.len();
        let close = format!("{}}}", " ".repeat(indent));
        let end = lines[start..]
            .iter()
            .position(|candidate| candidate.starts_with(&close) && candidate.len() - candidate.trim_start().len() == indent)
            .ok_or_else(|| format!("{}:{}: no closing brace for the function", name, start + 1))?;
        if end + 1 > MOST_LINES {
            found.push(format!("{}:{} runs {} lines", name, start + 1, end + 1));
        }
    }
    Ok(found)
}

fn read_sources(folder: &Path) -> Vec<(String, String)> {
    let mut sources = Vec::new();
    for module in PIPELINE {
        let path = folder.join(format!("{}.rs", module));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {}", path.display(), error));
        sources.push((module.to_string(), text));
    }
    sources
}

#[test]
fn the_layout_steps_call_no_later_step() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("src/layout");
    let sources = read_sources(&folder);
    let listed: Vec<(&str, String)> = sources.iter().map(|(module, text)| (module.as_str(), text.clone())).collect();
    check_order(&listed).unwrap();
    let mut files: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
    files.sort();
    let expected: Vec<String> = PIPELINE.iter().map(|module| format!("{}.rs", module)).chain(["mod.rs".to_string()]).collect();
    let mut expected_sorted = expected.clone();
    expected_sorted.sort();
    assert_eq!(files, expected_sorted, "every module of src/layout/ must be in the pipeline list");
}

#[test]
fn no_layout_function_runs_over_100_lines() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("src/layout");
    let mut long = Vec::new();
    for module in PIPELINE.iter().chain(["mod"].iter()) {
        let text = std::fs::read_to_string(folder.join(format!("{}.rs", module))).unwrap();
        long.extend(long_functions(module, &text).unwrap());
    }
    assert!(long.is_empty(), "{:?}", long);
}

// ---------------------------------------------------------------------------
// The checks on made-up modules
// ---------------------------------------------------------------------------

#[test]
fn a_circle_or_a_later_step_fails() {
    let circle = [("place", "use super::contact::Stack;\n".to_string()), ("contact", "use super::place::extents;\n".to_string())];
    let error = check_order(&circle).unwrap_err();
    assert!(error.contains("place names contact, which comes later"), "{}", error);
    let later = [("order", "fn f() { super::place::measure(); }\n".to_string())];
    assert!(check_order(&later).unwrap_err().contains("order names place"));
    let unknown = [("route", "use crate::layout::draw::wires;\n".to_string())];
    assert!(check_order(&unknown).unwrap_err().contains("not a step"));
    let stranger = [("router", String::new())];
    assert!(check_order(&stranger).unwrap_err().contains("not in the pipeline list"));
    let fine = [("route", "use super::contact::Terminals;\nuse super::types::Node;\n#[cfg(test)]\nuse super::label::draw;\n".to_string())];
    assert!(check_order(&fine).is_ok());
}

#[test]
fn a_function_of_101_lines_fails_and_100_pass() {
    let function = |lines: usize| format!("fn long() {{\n{}}}\n", "    let a = 1;\n".repeat(lines - 2));
    assert_eq!(long_functions("made_up", &function(100)).unwrap(), Vec::<String>::new());
    assert_eq!(long_functions("made_up", &function(101)).unwrap(), vec!["made_up:1 runs 101 lines".to_string()]);
    let nested = format!("impl A {{\n    pub fn long(&self) {{\n{}    }}\n}}\n", "        let a = 1;\n".repeat(99));
    assert_eq!(long_functions("made_up", &nested).unwrap().len(), 1);
    assert!(long_functions("made_up", "fn open() {\n    let a = 1;\n").is_err());
}
