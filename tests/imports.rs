//! Import cycles

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

type Graph = BTreeMap<String, BTreeSet<String>>;

/// Blank out comments, string and character literals, keeping line breaks so that lines still count.
fn code_only(text: &str) -> String {
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::with_capacity(text.len());
    let mut i = 0;
    let blank = |c: char| if c == '\n' { '\n' } else { ' ' };
    while i < chars.len() {
        let c = chars[i];
        let next = chars.get(i + 1).copied();
        if c == '/' && next == Some('/') {
            while i < chars.len() && chars[i] != '\n' {
                out.push(' ');
                i += 1;
            }
        } else if c == '/' && next == Some('*') {
            let mut depth = 0;
            while i < chars.len() {
                if chars[i] == '/' && chars.get(i + 1) == Some(&'*') {
                    depth += 1;
                    out.push_str("  ");
                    i += 2;
                } else if chars[i] == '*' && chars.get(i + 1) == Some(&'/') {
                    depth -= 1;
                    out.push_str("  ");
                    i += 2;
                    if depth == 0 {
                        break;
                    }
                } else {
                    out.push(blank(chars[i]));
                    i += 1;
                }
            }
        } else if c == 'r' && (next == Some('"') || next == Some('#')) && !chars[..i].last().is_some_and(|p| p.is_alphanumeric() || *p == '_') {
            // Raw string: r"..." or r#"..."#
            let mut j = i + 1;
            while chars.get(j) == Some(&'#') {
                j += 1;
            }
            if chars.get(j) != Some(&'"') {
                out.push(c);
                i += 1;
                continue;
            }
            let hashes = j - i - 1;
            let closing: String = std::iter::once('"').chain(std::iter::repeat_n('#', hashes)).collect();
            let rest: String = chars[j + 1..].iter().collect();
            let end = rest.find(&closing).map_or(chars.len(), |k| j + 1 + rest[..k].chars().count() + closing.len());
            for &d in &chars[i..end] {
                out.push(blank(d));
            }
            i = end;
        } else if c == '"' {
            out.push(' ');
            i += 1;
            while i < chars.len() && chars[i] != '"' {
                let step = if chars[i] == '\\' { 2 } else { 1 };
                for &d in chars.iter().skip(i).take(step) {
                    out.push(blank(d));
                }
                i += step;
            }
            out.push(' ');
            i += 1;
        } else if c == '\'' && next == Some('\\') {
            // Escaped character literal
            let mut j = i + 3;
            while j < chars.len() && chars[j] != '\'' {
                j += 1;
            }
            for _ in i..=j.min(chars.len() - 1) {
                out.push(' ');
            }
            i = j + 1;
        } else if c == '\'' && chars.get(i + 2) == Some(&'\'') {
            out.push_str("   ");
            i += 3;
        } else {
            out.push(c);
            i += 1;
        }
    }
    out
}

/// Blank out each item that follows `#[cfg(test)]`: a block up to its closing brace, or a line up to its semicolon.
fn without_test_items(code: &str) -> String {
    let mut out: Vec<char> = code.chars().collect();
    let marker: Vec<char> = "#[cfg(test)]".chars().collect();
    let mut i = 0;
    while i + marker.len() <= out.len() {
        if out[i..i + marker.len()] != marker[..] {
            i += 1;
            continue;
        }
        let mut j = i;
        let mut depth = 0;
        let mut opened = false;
        while j < out.len() {
            match out[j] {
                '{' => {
                    depth += 1;
                    opened = true;
                }
                '}' => depth -= 1,
                ';' if !opened => break,
                _ => {}
            }
            if opened && depth == 0 {
                break;
            }
            j += 1;
        }
        let end = (j + 1).min(out.len());
        for c in out[i..end].iter_mut() {
            if *c != '\n' {
                *c = ' ';
            }
        }
        i = j + 1;
    }
    out.into_iter().collect()
}

fn is_word(c: char) -> bool {
    c.is_alphanumeric() || c == '_'
}

/// Modules named by every `crate::` path of one file outside its test items.
///
/// A path must start with a module of `modules` or with a group `{...}` of such paths;
/// anything else is an error that names the file and line.
fn imports(file: &str, text: &str, modules: &BTreeSet<String>) -> Result<BTreeSet<String>, String> {
    let code = without_test_items(&code_only(text));
    let chars: Vec<char> = code.chars().collect();
    let line_of = |k: usize| chars[..k].iter().filter(|&&c| c == '\n').count() + 1;
    let needle: Vec<char> = "crate::".chars().collect();
    let mut found = BTreeSet::new();
    let mut k = 0;
    while k + needle.len() <= chars.len() {
        if chars[k..k + needle.len()] != needle[..] || (k > 0 && (is_word(chars[k - 1]) || chars[k - 1] == '$')) {
            k += 1;
            continue;
        }
        let mut names = Vec::new();
        let end = path_heads(&chars, k + needle.len(), &mut names).map_err(|why| format!("{file}:{}: garbled crate:: path: {why}", line_of(k)))?;
        for name in names {
            if !modules.contains(&name) {
                return Err(format!("{file}:{}: crate::{name} names no module of src/lib.rs", line_of(k)));
            }
            found.insert(name);
        }
        k = end;
    }
    Ok(found)
}

/// Read the first segment of a path, or of each path in a `{...}` group, from position `i`.
fn path_heads(chars: &[char], mut i: usize, names: &mut Vec<String>) -> Result<usize, String> {
    while chars.get(i).is_some_and(|c| c.is_whitespace()) {
        i += 1;
    }
    match chars.get(i) {
        Some('{') => {
            i += 1;
            loop {
                while chars.get(i).is_some_and(|c| c.is_whitespace() || *c == ',') {
                    i += 1;
                }
                match chars.get(i) {
                    Some('}') => return Ok(i + 1),
                    None => return Err("a group with no closing brace".into()),
                    _ => {}
                }
                i = path_heads(chars, i, names)?;
                // Skip the rest of this path up to the next comma or the group's end
                let mut depth = 0;
                while let Some(&c) = chars.get(i) {
                    match c {
                        '{' => depth += 1,
                        '}' if depth == 0 => break,
                        '}' => depth -= 1,
                        ',' if depth == 0 => break,
                        _ => {}
                    }
                    i += 1;
                }
            }
        }
        Some(&c) if is_word(c) && !c.is_ascii_digit() => {
            let start = i;
            while chars.get(i).is_some_and(|&c| is_word(c)) {
                i += 1;
            }
            names.push(chars[start..i].iter().collect());
            Ok(i)
        }
        Some(&c) => Err(format!("'{c}' where a module name or a group belongs")),
        None => Err("the text ends after crate::".into()),
    }
}

/// A cycle of the graph as its files in order, the first file repeated at the end.
fn find_cycle(graph: &Graph) -> Option<Vec<String>> {
    #[derive(Clone, Copy, PartialEq)]
    enum Mark {
        New,
        Open,
        Done,
    }
    fn visit(node: &str, graph: &Graph, marks: &mut BTreeMap<String, Mark>, stack: &mut Vec<String>) -> Option<Vec<String>> {
        marks.insert(node.to_string(), Mark::Open);
        stack.push(node.to_string());
        for next in graph.get(node).into_iter().flatten() {
            match marks.get(next).copied().unwrap_or(Mark::New) {
                Mark::Open => {
                    let from = stack.iter().position(|n| n == next).expect("an open node is on the stack");
                    let mut cycle = stack[from..].to_vec();
                    cycle.push(next.clone());
                    return Some(cycle);
                }
                Mark::New => {
                    if let Some(cycle) = visit(next, graph, marks, stack) {
                        return Some(cycle);
                    }
                }
                Mark::Done => {}
            }
        }
        stack.pop();
        marks.insert(node.to_string(), Mark::Done);
        None
    }
    let mut marks = BTreeMap::new();
    for node in graph.keys() {
        if marks.get(node).copied().unwrap_or(Mark::New) == Mark::New {
            if let Some(cycle) = visit(node, graph, &mut marks, &mut Vec::new()) {
                return Some(cycle);
            }
        }
    }
    None
}

/// Build the import graph of modules from (module, text) pairs.
fn graph_of(files: &[(&str, &str)]) -> Result<Graph, String> {
    let modules: BTreeSet<String> = files.iter().map(|(m, _)| m.to_string()).collect();
    let mut graph = Graph::new();
    for (module, text) in files {
        let mut targets = imports(&format!("{module}.rs"), text, &modules)?;
        targets.remove(*module);
        graph.insert(module.to_string(), targets);
    }
    Ok(graph)
}

fn cycle_text(cycle: &[String]) -> String {
    cycle.iter().map(|m| format!("src/{m}.rs")).collect::<Vec<_>>().join(" -> ")
}

#[test]
fn the_source_tree_has_no_import_cycle() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let lib = std::fs::read_to_string(src.join("lib.rs")).expect("src/lib.rs reads");
    let modules: Vec<String> = lib
        .lines()
        .filter_map(|l| l.trim().strip_prefix("pub mod ").and_then(|m| m.strip_suffix(';')))
        .map(str::to_string)
        .collect();
    assert!(modules.len() > 30, "src/lib.rs declares only {} modules", modules.len());

    // Every source file but the two crate roots is a module of lib.rs
    let mut on_disk: BTreeSet<String> = std::fs::read_dir(&src)
        .expect("src/ lists")
        .map(|e| e.expect("a src/ entry reads").file_name().to_string_lossy().into_owned())
        .filter_map(|n| n.strip_suffix(".rs").map(str::to_string))
        .collect();
    on_disk.remove("lib");
    on_disk.remove("main");
    let declared: BTreeSet<String> = modules.iter().cloned().collect();
    assert_eq!(on_disk, declared, "the files of src/ and the modules of src/lib.rs differ");

    let texts: Vec<(String, String)> = modules
        .iter()
        .map(|m| (m.clone(), std::fs::read_to_string(src.join(format!("{m}.rs"))).unwrap_or_else(|e| panic!("src/{m}.rs: {e}"))))
        .collect();
    let files: Vec<(&str, &str)> = texts.iter().map(|(m, t)| (m.as_str(), t.as_str())).collect();
    let graph = graph_of(&files).unwrap_or_else(|e| panic!("{e}"));
    let edges: usize = graph.values().map(BTreeSet::len).sum();
    eprintln!("read {} modules and {edges} imports between them", graph.len());
    if let Some(cycle) = find_cycle(&graph) {
        panic!("import cycle: {}", cycle_text(&cycle));
    }
}

#[test]
fn no_cycle_in_a_chain() {
    let g = graph_of(&[("a", "use crate::b::X;"), ("b", "fn f() { crate::c::g() }"), ("c", "")]).unwrap();
    assert_eq!(g["a"], BTreeSet::from(["b".to_string()]));
    assert_eq!(g["b"], BTreeSet::from(["c".to_string()]));
    assert_eq!(find_cycle(&g), None);
}

#[test]
fn a_two_file_cycle_is_named_in_order() {
    let g = graph_of(&[("a", "use crate::b::X;"), ("b", "use crate::a::Y;")]).unwrap();
    assert_eq!(cycle_text(&find_cycle(&g).unwrap()), "src/a.rs -> src/b.rs -> src/a.rs");
}

#[test]
fn a_three_file_cycle_through_a_group_is_named_in_order() {
    let g = graph_of(&[
        ("a", "use crate::{b::{X, Y}, d};"),
        ("b", "let q = crate::c::Q;"),
        ("c", "use crate::a;"),
        ("d", ""),
    ])
    .unwrap();
    assert_eq!(cycle_text(&find_cycle(&g).unwrap()), "src/a.rs -> src/b.rs -> src/c.rs -> src/a.rs");
}

#[test]
fn test_items_comments_and_strings_are_not_imports() {
    let a = r#"
use crate::b::X;
// use crate::c::Y;
/* crate::c */
const S: &str = "crate::c::Z";
const R: &str = r"crate::c";
const Q: char = '"';
const E: char = '\'';
#[cfg(test)]
mod tests {
    use crate::c::Y;
    fn f() { let s = "}"; crate::c::g(); }
}
#[cfg(test)]
use crate::c::W;
fn after() { crate::b::h() }
"#;
    let g = graph_of(&[("a", a), ("b", ""), ("c", "use crate::a;")]).unwrap();
    assert_eq!(g["a"], BTreeSet::from(["b".to_string()]));
    assert_eq!(find_cycle(&g), None);
}

#[test]
fn a_garbled_path_fails_naming_file_and_line() {
    for (text, says) in [
        ("fn f() {}\nuse crate::;\n", "a.rs:2: garbled crate:: path"),
        ("use crate::{b::X", "a.rs:1: garbled crate:: path"),
        ("use crate::nowhere::X;", "a.rs:1: crate::nowhere names no module"),
        ("use crate::9b;", "a.rs:1: garbled crate:: path"),
    ] {
        let err = graph_of(&[("a", text), ("b", "")]).unwrap_err();
        assert!(err.contains(says), "{text:?}: {err}");
    }
}
