use std::collections::BTreeMap;
use std::path::Path;

mod common;
use common::root;

// the text without line comments and without inline modules (mod tests { ... }), where super:: means the file itself
fn outside_inline_modules(code: &str) -> String {
    let mut kept = String::new();
    let mut rest = code;
    while let Some(at) = find_inline_module(rest) {
        kept.push_str(&rest[..at]);
        let open = at + rest[at..].find('{').unwrap();
        let mut depth = 0usize;
        let mut end = rest.len();
        for (offset, letter) in rest[open..].char_indices() {
            match letter {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        end = open + offset + 1;
                        break;
                    }
                }
                _ => {}
            }
        }
        assert!(depth == 0, "an inline module is not closed");
        rest = &rest[end..];
    }
    kept.push_str(rest);
    kept
}

// start of "mod NAME {", not of "mod NAME;"
fn find_inline_module(text: &str) -> Option<usize> {
    let mut from = 0;
    while let Some(found) = text[from..].find("mod ") {
        let at = from + found;
        let before = text[..at].chars().last();
        let after = text[at + 4..].trim_start();
        let name_end = after.find(|letter: char| !(letter.is_alphanumeric() || letter == '_')).unwrap_or(after.len());
        if before.is_none_or(|letter| !(letter.is_alphanumeric() || letter == '_')) && name_end > 0 && after[name_end..].trim_start().starts_with('{') {
            return Some(at);
        }
        from = at + 4;
    }
    None
}

// the code with comments dropped and the insides of string and character literals blanked, so that a brace or a path
// in a literal counts for nothing
fn code_only(text: &str) -> String {
    let letters: Vec<char> = text.chars().collect();
    let mut kept = String::new();
    let mut at = 0;
    while at < letters.len() {
        let rest = |offset: usize| letters.get(at + offset).copied();
        if letters[at] == '/' && rest(1) == Some('/') {
            while at < letters.len() && letters[at] != '\n' {
                at += 1;
            }
        } else if letters[at] == 'r' && (rest(1) == Some('"') || rest(1) == Some('#')) && at.checked_sub(1).is_none_or(|before| !letters[before].is_alphanumeric()) {
            let hashes = (1..).take_while(|offset| rest(*offset) == Some('#')).count();
            if rest(1 + hashes) != Some('"') {
                kept.push(letters[at]);
                at += 1;
                continue;
            }
            at += 2 + hashes;
            while at < letters.len() && !(letters[at] == '"' && (1..=hashes).all(|offset| letters.get(at + offset) == Some(&'#'))) {
                at += 1;
            }
            at += 1 + hashes;
            kept.push_str("\"\"");
        } else if letters[at] == '"' {
            at += 1;
            while at < letters.len() && letters[at] != '"' {
                at += if letters[at] == '\\' { 2 } else { 1 };
            }
            at += 1;
            kept.push_str("\"\"");
        } else if letters[at] == '\'' && (rest(2) == Some('\'') || (rest(1) == Some('\\') && (3..12).any(|offset| rest(offset) == Some('\'')))) {
            let close = (2..12).find(|offset| rest(*offset) == Some('\'') && !(*offset == 2 && rest(1) == Some('\\'))).unwrap();
            at += close + 1;
            kept.push_str("' '");
        } else {
            kept.push(letters[at]);
            at += 1;
        }
    }
    kept
}

// the paths that follow each prefix, a use list opened into its items
fn paths_after(code: &str, prefix: &str) -> Vec<Vec<String>> {
    let mut found = Vec::new();
    let mut rest = code;
    while let Some(at) = rest.find(prefix) {
        let starts_word = rest[..at].chars().last().is_none_or(|letter| !(letter.is_alphanumeric() || letter == '_'));
        rest = &rest[at + prefix.len()..];
        if starts_word {
            expand(rest, Vec::new(), &mut found);
        }
    }
    found
}

fn expand(text: &str, head: Vec<String>, found: &mut Vec<Vec<String>>) {
    let mut path = head;
    let mut rest = text;
    loop {
        if let Some(list) = rest.strip_prefix('{') {
            for item in top_level(list) {
                expand(item.trim(), path.clone(), found);
            }
            return;
        }
        let end = rest.find(|letter: char| !(letter.is_alphanumeric() || letter == '_' || letter == '*')).unwrap_or(rest.len());
        path.push(rest[..end].to_string());
        rest = &rest[end..];
        match rest.strip_prefix("::") {
            Some(more) => rest = more,
            None => break,
        }
    }
    found.push(path);
}

// the items of a use list up to its closing brace, split at the commas outside nested lists
fn top_level(list: &str) -> Vec<&str> {
    let mut items = Vec::new();
    let (mut depth, mut start) = (0usize, 0usize);
    for (at, letter) in list.char_indices() {
        match letter {
            '{' => depth += 1,
            '}' if depth == 0 => {
                items.push(&list[start..at]);
                return items;
            }
            '}' => depth -= 1,
            ',' if depth == 0 => {
                items.push(&list[start..at]);
                start = at + 1;
            }
            _ => {}
        }
    }
    panic!("a use list is not closed: {{{list}");
}

// modules that a source of module `this` names: crate:: anywhere, super:: outside its inline modules
fn imports(text: &str, this: &str, modules: &[String]) -> Vec<String> {
    let code = code_only(text);
    let parent: Vec<&str> = this.split("::").collect::<Vec<_>>().split_last().map(|(_, parent)| parent.to_vec()).unwrap_or_default();
    let mut paths = paths_after(&code, "crate::");
    for path in paths_after(&outside_inline_modules(&code), "super::") {
        paths.push(parent.iter().map(|part| part.to_string()).chain(path).collect());
    }
    let mut found = Vec::new();
    for path in paths {
        assert!(!path.iter().any(|part| part == "*"), "{this}: a glob import hides the modules it takes from: {}", path.join("::"));
        let named = (1..=path.len()).rev().map(|count| path[..count].join("::")).find(|prefix| modules.contains(prefix));
        if let Some(named) = named.filter(|named| named != this) {
            if !found.contains(&named) {
                found.push(named);
            }
        }
    }
    found
}

// a module that reaches itself through its imports, as the path round the circle
fn circle(graph: &BTreeMap<String, Vec<String>>) -> Option<Vec<String>> {
    fn visit(node: &str, graph: &BTreeMap<String, Vec<String>>, path: &mut Vec<String>, done: &mut Vec<String>) -> Option<Vec<String>> {
        if let Some(at) = path.iter().position(|found| found == node) {
            let mut round = path[at..].to_vec();
            round.push(node.to_string());
            return Some(round);
        }
        if done.iter().any(|found| found == node) {
            return None;
        }
        path.push(node.to_string());
        for next in graph.get(node).into_iter().flatten() {
            if let Some(round) = visit(next, graph, path, done) {
                return Some(round);
            }
        }
        path.pop();
        done.push(node.to_string());
        None
    }
    let mut done = Vec::new();
    graph.keys().find_map(|node| visit(node, graph, &mut Vec::new(), &mut done))
}

// every module file under src, named as a path (coupling::bench, coupling for coupling/mod.rs)
fn sources(folder: &Path, prefix: &[String], found: &mut BTreeMap<String, String>) {
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        let stem = path.file_stem().unwrap().to_str().unwrap().to_string();
        if path.is_dir() {
            sources(&path, &[prefix, &[stem]].concat(), found);
        } else if path.extension().is_some_and(|extension| extension == "rs") && !(prefix.is_empty() && (stem == "lib" || stem == "main")) {
            let name = if stem == "mod" { prefix.to_vec() } else { [prefix, &[stem]].concat() };
            found.insert(name.join("::"), std::fs::read_to_string(&path).unwrap());
        }
    }
}

fn graph_of(sources: &BTreeMap<String, String>) -> BTreeMap<String, Vec<String>> {
    let modules: Vec<String> = sources.keys().cloned().collect();
    sources.iter().map(|(name, text)| (name.clone(), imports(text, name, &modules))).collect()
}

#[test]
fn no_module_imports_one_that_imports_it_back() {
    let mut found = BTreeMap::new();
    sources(&root().join("src"), &[], &mut found);
    assert!(found.len() > 10, "src holds {} modules", found.len());
    let graph = graph_of(&found);
    assert!(graph["measure"].contains(&"deck".to_string()) && graph["power"].contains(&"waveform".to_string()), "{graph:?}");
    if let Some(round) = circle(&graph) {
        panic!("the modules import each other round a circle: {}", round.join(" -> "));
    }
}

#[test]
fn imports_in_lists_paths_and_comments() {
    let modules: Vec<String> = ["deck", "power", "measure", "table", "coupling", "coupling::bench"].iter().map(|name| name.to_string()).collect();
    let text = "use crate::deck::{self, node};\nuse crate::{power::{Energy, settled}, table};\nlet x = crate::measure::GUARD;\n// crate::nokit is no module\n";
    assert_eq!(imports(text, "waveform", &modules), vec!["deck", "power", "table", "measure"]);
    assert!(imports("// use crate::deck;\n", "waveform", &modules).is_empty());

    // literals hold no import and no brace
    assert!(imports("let text = \"crate::deck {\";\nlet raw = r#\"super::power \"{\"#;\n", "waveform", &modules).is_empty());
    assert_eq!(imports("let open = '{';\nlet quote = '\\'';\nmod tests {\n    use super::*;\n}\nuse super::table::Table;\n", "waveform", &modules), vec!["table"]);

    // super:: of a top-level file is the crate, of a test module the file itself
    assert_eq!(imports("use super::deck::START;\n", "measure", &modules), vec!["deck"]);
    assert!(imports("#[cfg(test)]\nmod tests {\n    use super::*;\n    use super::deck::START;\n}\n", "measure", &modules).is_empty());
    assert_eq!(imports("mod tests {\n    use crate::table;\n}\n", "measure", &modules), vec!["table"]);

    // a module in a folder, named by its longest path
    assert_eq!(imports("use crate::coupling::bench::Step;\n", "coupling::engine", &modules), vec!["coupling::bench"]);
    assert_eq!(imports("use super::Victim;\n", "coupling::engine", &modules), vec!["coupling"]);
    assert_eq!(imports("use super::bench::Step;\n", "coupling::engine", &modules), vec!["coupling::bench"]);
}

#[test]
#[should_panic(expected = "glob import")]
fn a_glob_import_fails() {
    let modules = vec!["deck".to_string()];
    imports("use crate::*;\n", "measure", &modules);
}

#[test]
#[should_panic(expected = "glob import")]
fn a_glob_through_super_fails() {
    let modules = vec!["deck".to_string()];
    imports("use super::*;\n", "measure", &modules);
}

#[test]
fn a_circle_through_three_modules_is_found() {
    let edges = |pairs: &[(&str, &[&str])]| -> BTreeMap<String, Vec<String>> {
        pairs.iter().map(|(name, next)| (name.to_string(), next.iter().map(|found| found.to_string()).collect())).collect()
    };
    let circled = edges(&[("deck", &["power"]), ("measure", &["deck", "power"]), ("power", &["measure"]), ("table", &[])]);
    let round = circle(&circled).unwrap();
    assert_eq!((round.first(), round.last(), round.len()), (round.last(), round.first(), 4), "{round:?}");
    let straight = edges(&[("deck", &["table"]), ("measure", &["deck", "power"]), ("power", &["deck"]), ("table", &[])]);
    assert_eq!(circle(&straight), None);
    assert!(circle(&edges(&[("deck", &["deck"])])).is_some());

    // the reviewer's case: deck takes from measure through super::, and measure imports deck
    let sources: BTreeMap<String, String> = [
        ("deck".to_string(), "use super::measure::GUARD as _CIRCLE;\n".to_string()),
        ("measure".to_string(), "use crate::deck::{self, START};\n".to_string()),
    ]
    .into_iter()
    .collect();
    assert!(circle(&graph_of(&sources)).is_some());
}
