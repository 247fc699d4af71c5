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
            // block comments nest
            let mut depth = 0;
            let mut end = index;
            while end < chars.len() {
                if chars[end] == '/' && chars.get(end + 1) == Some(&'*') {
                    depth += 1;
                    end += 2;
                } else if chars[end] == '*' && chars.get(end + 1) == Some(&'/') {
                    depth -= 1;
                    end += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    end += 1;
                }
            }
            let end = end.min(chars.len());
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
        // the escaped character itself may be a quote, as in '\''
        return (3..rest.len().min(14)).find(|&at| rest[at] == '\'').map(|at| at + 1);
    }
    (rest.get(2) == Some(&'\'')).then_some(3)
}

// The code of a module without its test module: the item after #[cfg(test)], and any further attributes, that
// declares mod tests, from the attribute to the brace that closes the module
fn body(code: &str) -> String {
    let mut search = 0;
    while let Some(found) = code[search..].find("#[cfg(test)]") {
        let at = search + found;
        let mut after = at + "#[cfg(test)]".len();
        loop {
            let rest = &code[after..];
            let skipped = rest.len() - rest.trim_start().len();
            after += skipped;
            match code[after..].starts_with("#[").then(|| closing(code, after + 1, b'[', b']')).flatten() {
                Some(end) => after = end + 1,
                None => break,
            }
        }
        let rest = code[after..].trim_start_matches(|c: char| c.is_whitespace());
        let rest = ["pub(crate)", "pub(super)", "pub"].iter().find_map(|visibility| rest.strip_prefix(visibility)).unwrap_or(rest).trim_start();
        if let Some(module) = rest.strip_prefix("mod tests") {
            let open = code.len() - module.len() + module.find('{').unwrap_or(module.len());
            if let Some(close) = closing(code, open, b'{', b'}') {
                return format!("{}{}", &code[..at], body(&code[close + 1..]));
            }
            return code[..at].to_string();
        }
        search = at + 1;
    }
    code.to_string()
}

// The position of the bracket that closes the one at `open`
fn closing(code: &str, open: usize, opener: u8, closer: u8) -> Option<usize> {
    let bytes = code.as_bytes();
    if bytes.get(open) != Some(&opener) {
        return None;
    }
    let mut depth = 0;
    for (at, &byte) in bytes.iter().enumerate().skip(open) {
        if byte == opener {
            depth += 1;
        } else if byte == closer {
            depth -= 1;
            if depth == 0 {
                return Some(at);
            }
        }
    }
    None
}

// ---------------------------------------------------------------------------
// Module order
// ---------------------------------------------------------------------------

// Layout modules that a module's code names through super::, crate::layout:: or super::super::layout::, with
// any group of a use declaration read item by item, also in a group of crate::{..}. A glob, an alias or a bare
// name of the layout module is refused; visibility such as pub(in crate::layout) names nothing.
fn named_modules(text: &str) -> Result<Vec<String>, String> {
    let code = without_visibility(&body(&code_only(text)));
    let code: String = code.split("::").map(str::trim).collect::<Vec<&str>>().join("::").replace("r#", "");
    let mut names: Vec<String> = Vec::new();
    let add = |found: Vec<String>, names: &mut Vec<String>| {
        for name in found {
            if name != "super" && !names.contains(&name) {
                names.push(name);
            }
        }
    };
    for prefix in ["super::super::layout", "crate::layout", "super"] {
        for at in occurrences(&code, prefix) {
            if prefix == "super" && code[..at].ends_with("super::") {
                continue;
            }
            let after = &code[at + prefix.len()..];
            match after.strip_prefix("::") {
                Some(rest) => add(first_names(rest)?, &mut names),
                None if after.starts_with(|c: char| c.is_alphanumeric() || c == '_') => {}
                None => return Err(format!("{} is named without a module after it", prefix)),
            }
        }
    }
    for at in occurrences(&code, "crate") {
        if let Some(group) = code[at + "crate".len()..].strip_prefix("::{") {
            for item in group_items(group) {
                if let Some(rest) = item.strip_prefix("layout") {
                    match rest.strip_prefix("::") {
                        Some(rest) => add(first_names(rest)?, &mut names),
                        None if rest.starts_with(|c: char| c.is_alphanumeric() || c == '_') => {}
                        None => return Err("crate::{layout} is named without a module after it".to_string()),
                    }
                }
            }
        }
    }
    Ok(names)
}

// Starts of a word in the code, not inside a longer name
fn occurrences(code: &str, word: &str) -> Vec<usize> {
    code.match_indices(word)
        .map(|(at, _)| at)
        .filter(|&at| !code[..at].ends_with(|c: char| c.is_alphanumeric() || c == '_'))
        .collect()
}

// The code with every pub(..) restriction blanked
fn without_visibility(code: &str) -> String {
    let mut out = code.to_string();
    for at in occurrences(code, "pub") {
        let open = at + 3 + (code[at + 3..].len() - code[at + 3..].trim_start().len());
        if let Some(close) = closing(code, open, b'(', b')') {
            out.replace_range(open..=close, &" ".repeat(close + 1 - open));
        }
    }
    out
}

// The items of a group that starts after its opening brace, split at its own commas and trimmed
fn group_items(group: &str) -> Vec<String> {
    let mut items = Vec::new();
    let mut current = String::new();
    let mut depth = 0;
    for c in group.chars() {
        match c {
            '{' => depth += 1,
            '}' if depth == 0 => break,
            '}' => depth -= 1,
            ',' if depth == 0 => {
                items.push(std::mem::take(&mut current).trim().to_string());
                continue;
            }
            _ => {}
        }
        current.push(c);
    }
    items.push(current.trim().to_string());
    items.into_iter().filter(|item| !item.is_empty()).collect()
}

// The first name of a path, or of each item of a {group}
fn first_names(rest: &str) -> Result<Vec<String>, String> {
    let identifier = |text: &str| -> String { text.trim_start().chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect() };
    let rest = rest.trim_start();
    let items = match rest.strip_prefix('{') {
        Some(group) => group_items(group),
        None => vec![rest.to_string()],
    };
    let mut names = Vec::new();
    for item in items {
        if item.starts_with('*') {
            return Err("a glob import of the layout modules".to_string());
        }
        names.push(identifier(&item));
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

// Whether a line of code opens a function: attributes, any visibility, const, async, unsafe and extern before fn
// and its name
fn opens_function(line: &str) -> bool {
    let mut rest = line.trim_start();
    while rest.starts_with("#[") {
        match closing(rest, 1, b'[', b']') {
            Some(end) => rest = rest[end + 1..].trim_start(),
            None => return false,
        }
    }
    if let Some(after) = rest.strip_prefix("pub") {
        let after = after.trim_start();
        rest = match after.strip_prefix('(') {
            Some(inner) => inner.split_once(')').map_or("", |(_, after)| after),
            None => after,
        };
    }
    let mut words = rest.split_whitespace().peekable();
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
    words.next() == Some("fn") && words.next().is_some_and(|name| name.starts_with(|c: char| c.is_alphabetic() || c == '_'))
}

// Lines of each function, from its signature to the brace that closes its body; a declaration without a body
// is left out. The body opens at the first brace outside the parameters' parentheses and brackets.
fn long_functions(name: &str, text: &str) -> Result<Vec<String>, String> {
    let code = code_only(text);
    let starts: Vec<usize> = std::iter::once(0).chain(code.match_indices('\n').map(|(at, _)| at + 1)).filter(|&at| at < code.len()).collect();
    let mut found = Vec::new();
    for (start, &offset) in starts.iter().enumerate() {
        let line = code[offset..].split('\n').next().unwrap_or("");
        if !opens_function(line) {
            continue;
        }
        let Some(close) = body_end(&code, offset) else { continue };
        let close = close.ok_or_else(|| format!("{}:{}: no closing brace for the function", name, start + 1))?;
        let end = code[..close].matches('\n').count();
        if end - start + 1 > MOST_LINES {
            found.push(format!("{}:{} runs {} lines", name, start + 1, end - start + 1));
        }
    }
    Ok(found)
}

// The position of the brace that closes a function's body from its signature; None for a declaration, and
// Some(None) for a body that does not close
fn body_end(code: &str, from: usize) -> Option<Option<usize>> {
    let bytes = code.as_bytes();
    let mut nesting = 0i64;
    let mut at = from;
    while at < bytes.len() {
        match bytes[at] {
            b'(' | b'[' => nesting += 1,
            b')' | b']' => nesting -= 1,
            b'{' if nesting > 0 => nesting += 1,
            b'}' if nesting > 0 => nesting -= 1,
            b';' if nesting == 0 => return None,
            b'{' => return Some(closing(code, at, b'{', b'}')),
            _ => {}
        }
        at += 1;
    }
    Some(None)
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
    for text in [
        "fn f() { self::super::place::measure(); }\n",
        "fn f() { super::super::layout::place::measure(); }\n",
        "use crate::{geom::Rect, layout::place::measure};\n",
        "#[cfg(test)]\nmod tests {}\nuse super::place::measure;\n",
        "const Q: [char; 2] = ['\\'', '\"'];\nuse super::place::measure;\nconst S: &str = \"x\";\n",
        "use super::r#place::measure;\n",
    ] {
        let error = order_of("order", text).unwrap_err();
        assert!(error.contains("order names place"), "{}: {}", text, error);
    }
    for text in [
        "use super::*;\n",
        "use super::{fold, *};\n",
        "use crate::layout as steps;\n",
        "use super as up;\n",
        "use super::super::layout as steps;\n",
        "use crate::{layout as steps};\n",
        "use crate::{layout};\n",
        "use super::{self};\n",
    ] {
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
        "#[cfg(test)]\n#[allow(dead_code)]\nmod tests {\n    use super::label::draw;\n}\n",
        "pub(in crate::layout) fn f() {}\npub(in super) fn g() {}\n",
        "/* outer /* inner */ super::label */\n",
        "use super::r#types::Node;\n",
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
fn functions_behind_attributes_patterns_and_crlf_are_measured() {
    let body = |lines: usize| "    let a = 1;\n".repeat(lines - 2);
    for head in ["#[inline] fn long() {", "fn long(Point { x, y }: Point) {", "fn long(a: [u8; { 1 + 1 }]) {"] {
        let text = format!("{}\n{}}}\n", head, body(101));
        assert_eq!(long_functions("made_up", &text).unwrap().len(), 1, "{}", head);
    }
    let nested_comment = format!("fn long() {{\n    /* a /* b */ }} */\n{}}}\n", body(100));
    assert_eq!(long_functions("made_up", &nested_comment).unwrap().len(), 1);
    let quote = format!("fn long() {{\n    let q = ['\\'', '\"'];\n{}}}\n", body(100));
    assert_eq!(long_functions("made_up", &quote).unwrap().len(), 1);
    let crlf = format!("{}fn long() {{\r\n{}}}\r\n", "// a\r\n".repeat(30), "    let a = 1;\r\n".repeat(99));
    assert_eq!(long_functions("made_up", &crlf).unwrap(), vec!["made_up:31 runs 101 lines".to_string()]);
    let shifted = format!("trait T {{\n    fn shape(&self, x: [u8; 1 << 2]);\n}}\nfn long() {{\n{}}}\n", body(100));
    assert_eq!(long_functions("made_up", &shifted).unwrap(), Vec::<String>::new());
    let field = format!("struct S {{\n    f: fn (u8) -> u8,\n{}}}\n", "    g: u8,\n".repeat(100));
    assert_eq!(long_functions("made_up", &field).unwrap(), Vec::<String>::new());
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
