use std::collections::BTreeMap;

mod common;
use common::root;

// modules of the crate that a source names through crate::NAME, in any use list or path
fn imports(text: &str, modules: &[String]) -> Vec<String> {
    let mut found = Vec::new();
    let code: String = text.lines().map(|line| line.split("//").next().unwrap_or("")).collect::<Vec<_>>().join("\n");
    let mut rest = code.as_str();
    while let Some(at) = rest.find("crate::") {
        rest = &rest[at + "crate::".len()..];
        let names: Vec<&str> = if let Some(list) = rest.strip_prefix('{') {
            top_level(list).into_iter().map(|item| item.trim().split("::").next().unwrap_or("").trim()).collect()
        } else {
            vec![rest.split(|letter: char| !(letter.is_alphanumeric() || letter == '_')).next().unwrap_or("")]
        };
        for name in names {
            if modules.iter().any(|module| module == name) && !found.iter().any(|known: &String| known == name) {
                found.push(name.to_string());
            }
        }
    }
    found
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

fn graph_of_crate() -> BTreeMap<String, Vec<String>> {
    let folder = root().join("src");
    let mut sources = BTreeMap::new();
    for entry in std::fs::read_dir(&folder).unwrap() {
        let path = entry.unwrap().path();
        let stem = path.file_stem().unwrap().to_str().unwrap().to_string();
        if path.extension().is_some_and(|extension| extension == "rs") && stem != "lib" && stem != "main" {
            sources.insert(stem, std::fs::read_to_string(&path).unwrap());
        }
    }
    assert!(sources.len() > 10, "src holds {} modules", sources.len());
    let modules: Vec<String> = sources.keys().cloned().collect();
    sources.iter().map(|(name, text)| (name.clone(), imports(text, &modules).into_iter().filter(|found| found != name).collect())).collect()
}

#[test]
fn no_module_imports_one_that_imports_it_back() {
    let graph = graph_of_crate();
    assert!(graph["measure"].contains(&"deck".to_string()) && graph["power"].contains(&"waveform".to_string()), "{graph:?}");
    if let Some(round) = circle(&graph) {
        panic!("the modules import each other round a circle: {}", round.join(" -> "));
    }
}

#[test]
fn imports_in_lists_paths_and_comments() {
    let modules: Vec<String> = ["deck", "power", "measure", "table"].iter().map(|name| name.to_string()).collect();
    let text = "use crate::deck::{self, node};\nuse crate::{power::{Energy, settled}, table};\nlet x = crate::measure::GUARD;\n// crate::nokit is no module\n";
    assert_eq!(imports(text, &modules), vec!["deck", "power", "table", "measure"]);
    assert!(imports("// use crate::deck;\n", &modules).is_empty());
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
}
