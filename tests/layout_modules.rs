// ---------------------------------------------------------------------------
// layout_modules.rs: the layout steps form a pipeline of short functions
// ---------------------------------------------------------------------------

use std::path::Path;

// Modules of src/layout/ in pipeline order, shared types first; mod.rs runs them and is left out.
const PIPELINE: [&str; 9] = ["types", "grid", "fold", "order", "place", "contact", "route", "label", "check"];

const MOST_LINES: usize = 100;

// ---------------------------------------------------------------------------
// Reading Rust text
// ---------------------------------------------------------------------------

// The text with comments, strings and character literals blanked out, lines kept
fn code_only(text: &str) -> String {
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::with_capacity(text.len());
    let blank = |c: char| if c == '\n' { '\n' } else { ' ' };
    let mut index = 0;
    while index < chars.len() {
        let rest = &chars[index..];
        let starts = |pattern: &str| rest.iter().take(pattern.len()).copied().eq(pattern.chars());
        if starts("//") {
            while index < chars.len() && chars[index] != '\n' {
                out.push(' ');
                index += 1;
            }
        } else if starts("/*") {
            let end = (index + 2..chars.len().saturating_sub(1)).find(|&at| chars[at] == '*' && chars[at + 1] == '/').map_or(chars.len(), |at| at + 2);
            out.extend(chars[index..end].iter().map(|&c| blank(c)));
            index = end;
        } else if let Some(hashes) = raw_string_start(rest) {
            let closing: String = std::iter::once('"').chain(std::iter::repeat('#').take(hashes)).collect();
            let body = index + hashes + 2 + usize::from(chars[index] == 'b');
            let end = (body..chars.len()).find(|&at| chars[at..].iter().take(closing.len()).copied().eq(closing.chars())).map_or(chars.len(), |at| at + closing.len());
            out.extend(chars[index..end].iter().map(|&c| blank(c)));
            index = end;
        } else if chars[index] == '"' {
            let mut end = index + 1;
            while end < chars.len() && chars[end] != '"' {
                end += if chars[end] == '\\' { 2 } else { 1 };
            }
            let end = (end + 1).min(chars.len());
            out.extend(chars[index..end].iter().map(|&c| blank(c)));
            index = end;
        } else if let Some(length) = char_literal(rest) {
            out.extend(std::iter::repeat(' ').take(length));
            index += length;
        } else {
            out.push(chars[index]);
            index += 1;
        }
    }
    out
}

// The number of hashes of a raw string starting here (r"..", r#".."#, br"..")
fn raw_string_start(rest: &[char]) -> Option<usize> {
    let skip = usize::from(rest.first() == Some(&'b'));
    if rest.get(skip) != Some(&'r') {
        return None;
    }
    let hashes = rest[skip + 1..].iter().take_while(|&&c| c == '#').count();
    (rest.get(skip + 1 + hashes) == Some(&'"')).then_some(hashes)
}

// The length of a character literal starting here; a lifetime is none
fn char_literal(rest: &[char]) -> Option<usize> {
    if rest.first() != Some(&'\'') {
        return None;
    }
    if rest.get(1) == Some(&'\\') {
        return (2..rest.len().min(12)).find(|&at| rest[at] == '\'').map(|at| at + 1);
    }
    (rest.get(2) == Some(&'\'')).then_some(3)
}

// The code of a module above its test module
fn body(code: &str) -> &str {
    let mut search = 0;
    while let Some(found) = code[search..].find("#[cfg(test)]") {
        let at = search + found;
        let after = code[at + "#[cfg(test)]".len()..].trim_start();
        let after = after.strip_prefix("pub(crate)").or_else(|| after.strip_prefix("pub(super)")).or_else(|| after.strip_prefix("pub")).unwrap_or(after).trim_start();
        if after.starts_with("mod tests") {
            return &code[..at];
        }
        search = at + 1;
    }
    code
}

// ---------------------------------------------------------------------------
// Module order
// ---------------------------------------------------------------------------

// Layout modules that a module's code names through super:: or crate::layout::, with any group of a use
// declaration read item by item; a glob or an alias of the layout module is refused.
fn named_modules(text: &str) -> Result<Vec<String>, String> {
    let code: String = body(&code_only(text)).split("::").map(str::trim).collect::<Vec<&str>>().join("::");
    let mut names: Vec<String> = Vec::new();
    for prefix in ["super", "crate::layout"] {
        let mut search = 0;
        while let Some(found) = code[search..].find(prefix) {
            let at = search + found;
            search = at + prefix.len();
            let before = code[..at].chars().last().unwrap_or(' ');
            if before.is_alphanumeric() || before == '_' || (prefix == "super" && code[..at].ends_with("::")) {
                continue;
            }
            let Some(rest) = code[search..].strip_prefix("::") else {
                let next = code[search..].chars().next().unwrap_or(' ');
                if next.is_alphanumeric() || next == '_' || (before == '(' && next == ')') {
                    continue;
                }
                return Err(format!("{} is named without a module after it", prefix));
            };
            for name in first_names(rest)? {
                if name != "super" && !names.contains(&name) {
                    names.push(name);
                }
            }
        }
    }
    Ok(names)
}

// The first name of a path, or of each item of a {group}
fn first_names(rest: &str) -> Result<Vec<String>, String> {
    let identifier = |text: &str| -> String { text.trim_start().chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect() };
    let rest = rest.trim_start();
    let Some(group) = rest.strip_prefix('{') else {
        if rest.starts_with('*') {
            return Err("a glob import of the layout modules".to_string());
        }
        return Ok(vec![identifier(rest)]);
    };
    let mut items = Vec::new();
    let mut current = String::new();
    let mut depth = 0;
    for c in group.chars() {
        match c {
            '{' => depth += 1,
            '}' if depth == 0 => break,
            '}' => depth -= 1,
            ',' if depth == 0 => {
                items.push(std::mem::take(&mut current));
                continue;
            }
            _ => {}
        }
        current.push(c);
    }
    items.push(current);
    let mut names = Vec::new();
    for item in items.iter().map(|item| item.trim()).filter(|item| !item.is_empty()) {
        if item.starts_with('*') {
            return Err("a glob import of the layout modules".to_string());
        }
        names.push(identifier(item));
    }
    Ok(names)
}

// Every module may name only modules before it in the pipeline, so no module calls a later step and no two
// modules name each other.
fn check_order(sources: &[(&str, String)]) -> Result<(), String> {
    for (module, text) in sources {
        let position = PIPELINE.iter().position(|known| known == module).ok_or_else(|| format!("module {} is not in the pipeline list", module))?;
        for named in named_modules(text).map_err(|error| format!("{}: {}", module, error))? {
            match PIPELINE.iter().position(|known| *known == named) {
                Some(other) if other < position => {}
                Some(_) => return Err(format!("{} names {}, which comes later in the pipeline", module, named)),
                None => return Err(format!("{} names {}, which is not a step of the pipeline", module, named)),
            }
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Function length
// ---------------------------------------------------------------------------

// Whether a line of code opens a function: any visibility, const, async, unsafe and extern before fn
fn opens_function(line: &str) -> bool {
    let mut words = line.trim_start();
    if let Some(rest) = words.strip_prefix("pub") {
        let rest = rest.trim_start();
        words = match rest.strip_prefix('(') {
            Some(inner) => inner.split_once(')').map_or("", |(_, after)| after),
            None => rest,
        };
    }
    let mut words = words.split_whitespace().peekable();
    while let Some(word) = words.peek() {
        match *word {
            "const" | "async" | "unsafe" | "default" | "extern" => {
                words.next();
            }
            word if word.starts_with('"') => {
                words.next();
            }
            _ => break,
        }
    }
    words.next() == Some("fn")
}

// Lines of each function, from its signature to the brace that closes its body; a declaration without a body
// is left out.
fn long_functions(name: &str, text: &str) -> Result<Vec<String>, String> {
    let code = code_only(text);
    let lines: Vec<&str> = code.lines().collect();
    let offsets: Vec<usize> = code.lines().scan(0, |at, line| {
        let start = *at;
        *at += line.len() + 1;
        Some(start)
    }).collect();
    let bytes = code.as_bytes();
    let mut found = Vec::new();
    for (start, line) in lines.iter().enumerate() {
        if !opens_function(line) {
            continue;
        }
        let mut at = offsets[start];
        let mut depth = 0i64;
        let mut opened = false;
        while at < bytes.len() {
            match bytes[at] {
                b'(' | b'[' | b'<' if !opened => depth += 1,
                b')' | b']' | b'>' if !opened && at > 0 && bytes[at - 1] != b'-' && bytes[at - 1] != b'=' => depth -= 1,
                b';' if !opened && depth <= 0 => break,
                b'{' => {
                    if !opened {
                        depth = 0;
                    }
                    opened = true;
                    depth += 1;
                }
                b'}' if opened => {
                    depth -= 1;
                    if depth == 0 {
                        break;
                    }
                }
                _ => {}
            }
            at += 1;
        }
        if !opened {
            continue;
        }
        if at >= bytes.len() {
            return Err(format!("{}:{}: no closing brace for the function", name, start + 1));
        }
        let end = code[..at].matches('\n').count();
        if end - start + 1 > MOST_LINES {
            found.push(format!("{}:{} runs {} lines", name, start + 1, end - start + 1));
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

// ---------------------------------------------------------------------------
// The project
// ---------------------------------------------------------------------------

#[test]
fn the_layout_steps_call_no_later_step() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("src/layout");
    let sources = read_sources(&folder);
    let listed: Vec<(&str, String)> = sources.iter().map(|(module, text)| (module.as_str(), text.clone())).collect();
    check_order(&listed).unwrap();
    let mut files: Vec<String> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
    files.sort();
    let mut expected: Vec<String> = PIPELINE.iter().map(|module| format!("{}.rs", module)).chain(["mod.rs".to_string()]).collect();
    expected.sort();
    assert_eq!(files, expected, "every module of src/layout/ must be in the pipeline list");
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

fn order_of(module: &'static str, text: &str) -> Result<(), String> {
    check_order(&[(module, text.to_string())])
}

#[test]
fn a_circle_or_a_later_step_fails() {
    let circle = [("place", "use super::contact::Stack;\n".to_string()), ("contact", "use super::place::extents;\n".to_string())];
    assert!(check_order(&circle).unwrap_err().contains("place names contact, which comes later"));
    for text in [
        "fn f() { super::place::measure(); }\n",
        "use super::place;\nfn f() { place::measure(); }\n",
        "use super::{fold, place};\n",
        "use super::{types::Node, place::measure};\n",
        "use crate::layout::{place, fold};\n",
        "fn f() { super::place ::measure(); }\n",
        "fn f() { super :: place::measure(); }\n",
        "#[cfg(test)]\nconst A: u8 = 1;\nuse super::place::measure;\n",
        "const S: &str = \"#[cfg(test)]\";\nuse super::place::measure;\n",
    ] {
        let error = order_of("order", text).unwrap_err();
        assert!(error.contains("order names place, which comes later"), "{}: {}", text, error);
    }
    for text in ["use super::*;\n", "use super::{fold, *};\n", "use crate::layout as steps;\n", "use super as up;\n"] {
        assert!(order_of("order", text).is_err(), "{}", text);
    }
    assert!(order_of("route", "use crate::layout::draw::wires;\n").unwrap_err().contains("not a step"));
    assert!(order_of("route", "use super::Drawn;\n").unwrap_err().contains("not a step"));
    assert!(order_of("router", "").unwrap_err().contains("not in the pipeline list"));
}

#[test]
fn named_modules_in_comments_strings_and_tests_pass() {
    for text in [
        "use super::contact::Terminals;\nuse super::types::Node;\n#[cfg(test)]\nmod tests {\n    use super::label::draw;\n}\n",
        "use super::super::geom::Rect;\n",
        "// super::route::route\n/* super::label */\nconst A: &str = \"super::route\";\nconst B: &str = r#\"super::route\"#;\n",
        "fn f<'a>(x: &'a str) -> char { let c = '\"'; c }\n",
        "#[cfg(test)]\npub(crate) mod tests {\n    use super::label::draw;\n}\n",
        "pub(super) fn f() {}\n",
    ] {
        assert!(order_of("route", text).is_ok(), "{}: {:?}", text, order_of("route", text));
    }
}

#[test]
fn a_function_of_101_lines_fails_and_100_pass() {
    let function = |head: &str, lines: usize| format!("{} long() {{\n{}}}\n", head, "    let a = 1;\n".repeat(lines - 2));
    assert_eq!(long_functions("made_up", &function("fn", 100)).unwrap(), Vec::<String>::new());
    assert_eq!(long_functions("made_up", &function("fn", 101)).unwrap(), vec!["made_up:1 runs 101 lines".to_string()]);
    for head in ["pub(in crate::layout) fn", "pub(self) fn", "const fn", "pub const fn", "async fn", "unsafe fn", "pub(crate) unsafe fn", "extern \"C\" fn"] {
        assert_eq!(long_functions("made_up", &function(head, 101)).unwrap().len(), 1, "{}", head);
    }
    let nested = format!("impl A {{\n    pub fn long(&self) {{\n{}    }}\n}}\n", "        let a = 1;\n".repeat(99));
    assert_eq!(long_functions("made_up", &nested).unwrap().len(), 1);
    let braces_in_strings = format!("fn long() {{\n    let s = \"\n}}\n\";\n{}}}\n", "    let a = 1;\n".repeat(98));
    assert_eq!(long_functions("made_up", &braces_in_strings).unwrap().len(), 1);
    assert!(long_functions("made_up", "fn open() {\n    let a = 1;\n").is_err());
}

#[test]
fn short_and_bodiless_functions_pass() {
    let declaration = "trait T {\n    fn shape(\n        &self,\n    ) -> i64;\n}\n";
    assert_eq!(long_functions("made_up", declaration).unwrap(), Vec::<String>::new());
    let one_line = format!("fn one() -> i64 {{ 1 }}\nfn long() {{\n{}}}\n", "    let a = 1;\n".repeat(97));
    assert_eq!(long_functions("made_up", &one_line).unwrap(), Vec::<String>::new());
    assert_eq!(long_functions("made_up", "fn last() -> i64 { 1 }").unwrap(), Vec::<String>::new());
    let tabs = format!("impl A {{\n\tfn long(&self) {{\n{}\t}}\n}}\n", "\t\tlet a = 1;\n".repeat(99));
    assert_eq!(long_functions("made_up", &tabs).unwrap().len(), 1);
    let generic = "fn pick<T: Fn(i64) -> i64>(f: T) -> Vec<i64> where T: Copy {\n    vec![f(1)]\n}\n";
    assert_eq!(long_functions("made_up", generic).unwrap(), Vec::<String>::new());
}
