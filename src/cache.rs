//! Content-addressed results of ngspice runs (plan section 5.2, finding D2).
//!
//! The key is the sha256 of everything that decides a run's output: the deck text, every file the
//! deck loads (path and bytes), the `.spiceinit` copy, the ngspice version string and, under
//! signoff, the header text. An entry `root/<key>/` holds the run's result files and a `MANIFEST`
//! of `sha256  name` lines; it is written to a temporary folder and renamed into place, and a hit
//! is checked against its manifest.
//!
//! Which files a deck loads follows ngspice-45, as found by runs on this machine:
//! - `.include FILE` (any word starting `.inc`) reads FILE whole, wherever the line stands,
//!   also inside a `.lib SECTION` ... `.endl` definition: reading `cornerHBT.lib` for `hbt_typ`
//!   fails when `sg13g2_hbt_mod_mismatch.lib`, included only by the section `hbt_typ_mismatch`,
//!   is missing.
//! - `.lib FILE SECTION` (two words) reads FILE whole (with its includes) and expands the
//!   `.lib FILE2 SECTION2` lines inside SECTION only; a `.lib FILE SECTION` line inside a section
//!   that is not used is not followed (a missing file there is no error in ngspice).
//! - `.lib SECTION` (one word) ... `.endl` is a section definition, read only in a library file.
//!   One that reaches the deck, written there or brought in by `.include`, stops ngspice-45 with
//!   "unimplemented dot command '.lib'", so it is refused here.
//! - A name is looked up as given (absolute), else in the deck's folder (ngspice's working folder),
//!   then in each sourcepath folder in order, then in the folder of the file that holds the line
//!   (a copy beside the deck took precedence over one beside the library file, and a sourcepath
//!   copy over one beside the library file).

use sha2::{Digest, Sha256};
use std::collections::HashSet;
use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

#[derive(Debug, thiserror::Error)]
pub enum CacheError {
    #[error("{path}: cannot read: {source}")]
    Read { path: String, source: std::io::Error },
    #[error("{path}: cannot write: {source}")]
    Write { path: String, source: std::io::Error },
    #[error("{file}: line {line}: `{name}` not found (looked in: {looked})")]
    NotFound { file: String, line: usize, name: String, looked: String },
    #[error("{file}: line {line}: library section `{section}` not defined in {lib}")]
    NoSection { file: String, line: usize, section: String, lib: String },
    #[error("{file}: line {line}: {msg}")]
    Syntax { file: String, line: usize, msg: String },
    #[error("{file}: line {line}: includes nest deeper than {max} (or form a cycle)")]
    TooDeep { file: String, line: usize, max: usize },
    #[error("cache key `{key}` is not 64 lowercase hex digits")]
    BadKey { key: String },
    #[error("cache file name `{name}`: {msg}")]
    BadName { name: String, msg: String },
    #[error("{path}: cannot put the entry: {msg}")]
    Put { path: String, msg: String },
}

fn read_err(path: &Path) -> impl FnOnce(std::io::Error) -> CacheError + '_ {
    move |source| CacheError::Read { path: path.display().to_string(), source }
}

fn write_err(path: &Path) -> impl FnOnce(std::io::Error) -> CacheError + '_ {
    move |source| CacheError::Write { path: path.display().to_string(), source }
}

// ---------------------------------------------------------------------------------------------
// Key

fn field(h: &mut Sha256, bytes: &[u8]) {
    h.update((bytes.len() as u64).to_le_bytes());
    h.update(bytes);
}

/// sha256 (lowercase hex) over the deck text, each loaded file's path and bytes in the given
/// order, the `.spiceinit` bytes, the ngspice version string and the header text. Every field is
/// length-prefixed (u64, little-endian), the file list by its count and the header by a
/// present/absent byte, so that no two different inputs give the same byte stream.
pub fn deck_key(
    deck_text: &str,
    loaded: &[PathBuf],
    spiceinit: &Path,
    ngspice_version: &str,
    header_text: Option<&str>,
) -> Result<String, CacheError> {
    let mut h = Sha256::new();
    field(&mut h, b"radiohbt-extract deck_key 1");
    field(&mut h, deck_text.as_bytes());
    h.update((loaded.len() as u64).to_le_bytes());
    for p in loaded {
        field(&mut h, p.as_os_str().as_encoded_bytes());
        field(&mut h, &fs::read(p).map_err(read_err(p))?);
    }
    field(&mut h, &fs::read(spiceinit).map_err(read_err(spiceinit))?);
    field(&mut h, ngspice_version.as_bytes());
    match header_text {
        None => h.update([0u8]),
        Some(t) => {
            h.update([1u8]);
            field(&mut h, t.as_bytes());
        }
    }
    Ok(hex(&h.finalize()))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

fn sha256_hex(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

// ---------------------------------------------------------------------------------------------
// Files a deck loads

/// Deepest chain of `.include`/`.lib` loads followed before giving up.
pub const MAX_DEPTH: usize = 32;

/// One netlist line after includes are spliced in, with where it came from.
#[derive(Clone)]
struct Card {
    file: String,
    line: usize,
    dir: PathBuf,
    words: Vec<String>,
}

enum Directive {
    Include(String),
    LibCall(String, String),
    LibDef(String),
    Endl,
    Other,
}

/// Words of a dot line: split on blanks; a word starting with a quote runs to its closing quote.
fn split_words(s: &str, file: &str, line: usize) -> Result<Vec<String>, CacheError> {
    let mut out = Vec::new();
    let mut rest = s.trim_start();
    while !rest.is_empty() {
        let first = rest.chars().next().unwrap();
        if first == '"' || first == '\'' {
            let body = &rest[1..];
            let end = body.find(first).ok_or_else(|| CacheError::Syntax {
                file: file.into(),
                line,
                msg: format!("unterminated quote in `{}`", s.trim()),
            })?;
            out.push(body[..end].to_string());
            rest = body[end + 1..].trim_start();
        } else {
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            out.push(rest[..end].to_string());
            rest = rest[end..].trim_start();
        }
    }
    Ok(out)
}

/// Strip a `;` comment and a ` $ ` comment from a netlist line.
fn strip_comment(s: &str) -> &str {
    let mut end = s.find(';').unwrap_or(s.len());
    let b = s.as_bytes();
    for i in 1..end {
        if b[i] == b'$' && b[i - 1].is_ascii_whitespace() && (i + 1 == b.len() || b[i + 1].is_ascii_whitespace()) {
            end = i;
            break;
        }
    }
    &s[..end]
}

fn directive(c: &Card) -> Result<Directive, CacheError> {
    let Some(kw) = c.words.first().map(|w| w.to_ascii_lowercase()) else {
        return Ok(Directive::Other);
    };
    let syn = |msg: String| CacheError::Syntax { file: c.file.clone(), line: c.line, msg };
    let args = &c.words[1..];
    if kw.starts_with(".inc") {
        return match args {
            [f] => Ok(Directive::Include(f.clone())),
            [] => Err(syn(format!("`{kw}` without a file name"))),
            _ => Err(syn(format!("`{kw}` with {} words; one file name expected", args.len()))),
        };
    }
    if kw == ".lib" {
        return match args {
            [s] => Ok(Directive::LibDef(s.clone())),
            [f, s] => Ok(Directive::LibCall(f.clone(), s.clone())),
            [] => Err(syn("`.lib` without a section or file name".into())),
            _ => Err(syn(format!("`.lib` with {} words; `.lib FILE SECTION` or `.lib SECTION` expected", args.len()))),
        };
    }
    if kw == ".endl" {
        return Ok(Directive::Endl);
    }
    Ok(Directive::Other)
}

struct Resolver<'a> {
    deck_dir: &'a Path,
    sourcepath: &'a [PathBuf],
    out: Vec<PathBuf>,
    sections_done: HashSet<(PathBuf, String)>,
}

impl Resolver<'_> {
    fn find(&self, name: &str, from: &Card) -> Result<PathBuf, CacheError> {
        let p = Path::new(name);
        let mut looked: Vec<PathBuf> = Vec::new();
        if p.is_absolute() {
            looked.push(p.to_path_buf());
        } else {
            looked.push(self.deck_dir.join(p));
            looked.extend(self.sourcepath.iter().map(|d| d.join(p)));
            looked.push(from.dir.join(p));
        }
        for cand in &looked {
            if cand.is_file() {
                return fs::canonicalize(cand).map_err(read_err(cand));
            }
        }
        let mut dirs: Vec<String> = Vec::new();
        for l in &looked {
            let d = l.parent().map(|d| d.display().to_string()).unwrap_or_default();
            if !dirs.contains(&d) {
                dirs.push(d);
            }
        }
        Err(CacheError::NotFound {
            file: from.file.clone(),
            line: from.line,
            name: name.into(),
            looked: dirs.join(", "),
        })
    }

    fn note(&mut self, p: &Path) {
        if !self.out.iter().any(|q| q == p) {
            self.out.push(p.to_path_buf());
        }
    }

    /// The dot cards of one file with every `.include` spliced in (recursively), `.control`
    /// blocks left out. `depth` counts the loads above this file, for the bound [`MAX_DEPTH`].
    fn flatten(&mut self, text: &str, file: &str, dir: &Path, depth: usize) -> Result<Vec<Card>, CacheError> {
        let mut cards = Vec::new();
        let mut in_control = false;
        for (k, raw) in text.lines().enumerate() {
            let line = k + 1;
            let s = raw.trim_start();
            // Only dot lines load files or open and close sections and .control blocks; element,
            // model-parameter and comment lines are passed over unread.
            if !s.starts_with('.') {
                continue;
            }
            let s = strip_comment(s);
            let words = split_words(s, file, line)?;
            let kw = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
            if in_control {
                if kw == ".endc" {
                    in_control = false;
                } else if kw.starts_with(".inc") || kw == ".lib" {
                    return Err(CacheError::Syntax {
                        file: file.into(),
                        line,
                        msg: format!("`{kw}` inside .control is not read by this resolver"),
                    });
                }
                continue;
            }
            if kw == ".control" {
                in_control = true;
                continue;
            }
            let card = Card { file: file.into(), line, dir: dir.to_path_buf(), words };
            if let Directive::Include(name) = directive(&card)? {
                if depth >= MAX_DEPTH {
                    return Err(CacheError::TooDeep { file: file.into(), line, max: MAX_DEPTH });
                }
                let p = self.find(&name, &card)?;
                self.note(&p);
                let t = read_text(&p)?;
                let d = p.parent().unwrap_or(Path::new("/")).to_path_buf();
                cards.extend(self.flatten(&t, &p.display().to_string(), &d, depth + 1)?);
            } else {
                cards.push(card);
            }
        }
        if in_control {
            return Err(CacheError::Syntax {
                file: file.into(),
                line: text.lines().count(),
                msg: ".control without .endc".into(),
            });
        }
        Ok(cards)
    }

    /// Follow every `.lib FILE SECTION` call among the deck's cards; refuse a section
    /// definition there (see the module notes).
    fn expand_top(&mut self, cards: &[Card], depth: usize) -> Result<(), CacheError> {
        for c in cards {
            match directive(c)? {
                Directive::LibDef(_) | Directive::Endl => {
                    return Err(syn(
                        c,
                        "library section definition (`.lib SECTION` or `.endl`) in the deck; \
                         ngspice-45 refuses it (load a library with `.lib FILE SECTION`)",
                    ));
                }
                Directive::LibCall(f, s) => self.lib_call(&f, &s, c, depth)?,
                _ => {}
            }
        }
        Ok(())
    }

    fn lib_call(&mut self, name: &str, section: &str, from: &Card, depth: usize) -> Result<(), CacheError> {
        if depth >= MAX_DEPTH {
            return Err(CacheError::TooDeep { file: from.file.clone(), line: from.line, max: MAX_DEPTH });
        }
        let p = self.find(name, from)?;
        self.note(&p);
        if !self.sections_done.insert((p.clone(), section.to_ascii_lowercase())) {
            return Ok(());
        }
        let t = read_text(&p)?;
        let d = p.parent().unwrap_or(Path::new("/")).to_path_buf();
        let lib = p.display().to_string();
        let cards = self.flatten(&t, &lib, &d, depth + 1)?;
        // Find the definition and the lines up to its `.endl`.
        let mut body: Option<Vec<Card>> = None;
        let mut in_def: Option<(&Card, bool)> = None;
        for c in &cards {
            match directive(c)? {
                Directive::LibDef(s) => {
                    if in_def.is_some() {
                        return Err(syn(c, "section definition inside another section"));
                    }
                    let hit = s.eq_ignore_ascii_case(section) && body.is_none();
                    if hit {
                        body = Some(Vec::new());
                    }
                    in_def = Some((c, hit));
                }
                Directive::Endl => {
                    if in_def.take().is_none() {
                        return Err(syn(c, "`.endl` without `.lib SECTION`"));
                    }
                }
                _ => {
                    if let (Some((_, true)), Some(b)) = (in_def, body.as_mut()) {
                        b.push(c.clone());
                    }
                }
            }
        }
        if let Some((c, _)) = in_def {
            return Err(syn(c, "section definition without `.endl`"));
        }
        let Some(body) = body else {
            return Err(CacheError::NoSection {
                file: from.file.clone(),
                line: from.line,
                section: section.into(),
                lib,
            });
        };
        for c in &body {
            if let Directive::LibCall(f, s) = directive(c)? {
                self.lib_call(&f, &s, c, depth + 1)?;
            }
        }
        Ok(())
    }
}

/// A netlist file's text; bytes that are not UTF-8 (the kit's model files hold some in
/// comments) are replaced, as only the ASCII dot lines matter here.
fn read_text(p: &Path) -> Result<String, CacheError> {
    let b = fs::read(p).map_err(read_err(p))?;
    Ok(String::from_utf8_lossy(&b).into_owned())
}

fn syn(c: &Card, msg: &str) -> CacheError {
    CacheError::Syntax { file: c.file.clone(), line: c.line, msg: msg.into() }
}

/// Every file the deck loads through `.lib FILE SECTION` and `.include FILE` (also `.inc`),
/// recursively, as ngspice-45 reads them (see the module notes), each once, in the order first
/// read, as canonical paths. A file that cannot be found, a section that is not defined, an
/// unterminated section or quote, or a malformed `.lib`/`.include` line is an error naming the
/// file and line.
pub fn resolve_loaded(deck_text: &str, deck_dir: &Path, sourcepath: &[PathBuf]) -> Result<Vec<PathBuf>, CacheError> {
    let mut r = Resolver { deck_dir, sourcepath, out: Vec::new(), sections_done: HashSet::new() };
    let cards = r.flatten(deck_text, "deck", deck_dir, 0)?;
    r.expand_top(&cards, 0)?;
    Ok(r.out)
}

// ---------------------------------------------------------------------------------------------
// Entries

/// The cache folder; entries are `root/<key>/`.
pub struct Cache {
    pub root: PathBuf,
}

const MANIFEST: &str = "MANIFEST";
static PUT_COUNTER: AtomicU64 = AtomicU64::new(0);

fn check_key(key: &str) -> Result<(), CacheError> {
    if key.len() == 64 && key.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b)) {
        Ok(())
    } else {
        Err(CacheError::BadKey { key: key.into() })
    }
}

fn name_problem(name: &str) -> Option<&'static str> {
    if name.is_empty() {
        Some("empty")
    } else if name == "." || name == ".." {
        Some("not a file name")
    } else if name.contains('/') || name.contains('\\') || name.contains('\0') {
        Some("holds a path separator or NUL")
    } else if name.chars().any(char::is_whitespace) {
        Some("holds white space")
    } else if name == MANIFEST {
        Some("reserved for the manifest")
    } else {
        None
    }
}

/// Why an entry folder does not match its manifest, or None when it does.
fn entry_problem(dir: &Path) -> Result<Option<String>, CacheError> {
    let md = match fs::symlink_metadata(dir) {
        Ok(m) => m,
        Err(e) => return Err(read_err(dir)(e)),
    };
    if !md.is_dir() {
        return Ok(Some("not a folder".into()));
    }
    let mpath = dir.join(MANIFEST);
    let text = match fs::read(&mpath) {
        Ok(b) => b,
        Err(e) if e.kind() == ErrorKind::NotFound => return Ok(Some("no MANIFEST".into())),
        Err(e) => return Err(read_err(&mpath)(e)),
    };
    let Ok(text) = String::from_utf8(text) else {
        return Ok(Some("MANIFEST is not UTF-8".into()));
    };
    if !text.ends_with('\n') {
        return Ok(Some("MANIFEST does not end with a newline".into()));
    }
    let mut listed: Vec<(String, String)> = Vec::new();
    for (k, l) in text.lines().enumerate() {
        let bad = |m: &str| Ok(Some(format!("MANIFEST line {}: {m}", k + 1)));
        let Some((h, name)) = l.split_once("  ") else { return bad("not `sha256  name`") };
        if h.len() != 64 || !h.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b)) {
            return bad("hash is not 64 lowercase hex digits");
        }
        if let Some(p) = name_problem(name) {
            return bad(&format!("name `{name}` {p}"));
        }
        if listed.iter().any(|(_, n)| n == name) {
            return bad(&format!("`{name}` listed twice"));
        }
        listed.push((h.into(), name.into()));
    }
    if listed.is_empty() {
        return Ok(Some("MANIFEST lists no file".into()));
    }
    for e in fs::read_dir(dir).map_err(read_err(dir))? {
        let e = e.map_err(read_err(dir))?;
        let name = e.file_name().to_string_lossy().into_owned();
        if name == MANIFEST {
            continue;
        }
        if !listed.iter().any(|(_, n)| *n == name) {
            return Ok(Some(format!("extra file `{name}`")));
        }
        if !e.file_type().map_err(read_err(&e.path()))?.is_file() {
            return Ok(Some(format!("`{name}` is not a plain file")));
        }
    }
    for (h, name) in &listed {
        let p = dir.join(name);
        match fs::read(&p) {
            Ok(b) if sha256_hex(&b) == *h => {}
            Ok(_) => return Ok(Some(format!("`{name}` does not match its hash"))),
            Err(e) if e.kind() == ErrorKind::NotFound => return Ok(Some(format!("missing file `{name}`"))),
            Err(e) => return Err(read_err(&p)(e)),
        }
    }
    Ok(None)
}

fn remove_any(p: &Path) -> std::io::Result<()> {
    let r = match fs::symlink_metadata(p) {
        Ok(m) if m.is_dir() => fs::remove_dir_all(p),
        Ok(_) => fs::remove_file(p),
        Err(e) => Err(e),
    };
    match r {
        Err(e) if e.kind() == ErrorKind::NotFound => Ok(()),
        r => r,
    }
}

impl Cache {
    /// The entry folder `root/<key>/` when present and matching its manifest. A corrupt entry
    /// (missing, changed or extra file, bad manifest) is deleted, said on stderr, and None is
    /// returned.
    pub fn get(&self, key: &str) -> Result<Option<PathBuf>, CacheError> {
        check_key(key)?;
        let dir = self.root.join(key);
        match fs::symlink_metadata(&dir) {
            Err(e) if e.kind() == ErrorKind::NotFound => return Ok(None),
            Err(e) => return Err(read_err(&dir)(e)),
            Ok(_) => {}
        }
        match entry_problem(&dir)? {
            None => Ok(Some(dir)),
            Some(why) => {
                remove_any(&dir).map_err(write_err(&dir))?;
                eprintln!("cache: entry {} is corrupt ({why}); deleted, the run is made again", dir.display());
                Ok(None)
            }
        }
    }

    /// Copy `files` (plain names) from `from_dir` into a fresh temporary folder under root,
    /// write MANIFEST, and rename the folder to `root/<key>`. When another worker has put the
    /// same key meanwhile, its complete entry is accepted and the temporary folder removed.
    pub fn put(&self, key: &str, from_dir: &Path, files: &[String]) -> Result<PathBuf, CacheError> {
        check_key(key)?;
        if files.is_empty() {
            return Err(CacheError::BadName { name: String::new(), msg: "no file to cache".into() });
        }
        for (i, n) in files.iter().enumerate() {
            if let Some(p) = name_problem(n) {
                return Err(CacheError::BadName { name: n.clone(), msg: p.into() });
            }
            if files[..i].contains(n) {
                return Err(CacheError::BadName { name: n.clone(), msg: "named twice".into() });
            }
        }
        fs::create_dir_all(&self.root).map_err(write_err(&self.root))?;
        let n = PUT_COUNTER.fetch_add(1, Ordering::Relaxed);
        let tmp = self.root.join(format!(".tmp-{}-{n}", std::process::id()));
        fs::create_dir(&tmp).map_err(write_err(&tmp))?;
        let r = self.fill_and_rename(key, from_dir, files, &tmp);
        if tmp.exists() {
            let _ = fs::remove_dir_all(&tmp);
        }
        r
    }

    fn fill_and_rename(&self, key: &str, from_dir: &Path, files: &[String], tmp: &Path) -> Result<PathBuf, CacheError> {
        let mut manifest = String::new();
        for name in files {
            let src = from_dir.join(name);
            let bytes = fs::read(&src).map_err(read_err(&src))?;
            let dst = tmp.join(name);
            fs::write(&dst, &bytes).map_err(write_err(&dst))?;
            manifest.push_str(&format!("{}  {name}\n", sha256_hex(&bytes)));
        }
        let m = tmp.join(MANIFEST);
        fs::write(&m, manifest).map_err(write_err(&m))?;
        let dest = self.root.join(key);
        // Two attempts: a corrupt entry in the way is deleted by `get` and the rename tried again.
        for _ in 0..2 {
            match fs::rename(tmp, &dest) {
                Ok(()) => return Ok(dest),
                Err(e) => {
                    if fs::symlink_metadata(&dest).is_err() {
                        return Err(write_err(&dest)(e));
                    }
                    if let Some(p) = self.get(key)? {
                        return Ok(p); // another worker's complete entry
                    }
                }
            }
        }
        Err(CacheError::Put { path: dest.display().to_string(), msg: "the entry folder keeps being replaced".into() })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A fresh folder under the system temp folder, removed on drop.
    struct Tmp(PathBuf);
    impl Tmp {
        fn new(tag: &str) -> Tmp {
            static N: AtomicU64 = AtomicU64::new(0);
            let p = std::env::temp_dir().join(format!(
                "radiohbt-cache-test-{tag}-{}-{}",
                std::process::id(),
                N.fetch_add(1, Ordering::Relaxed)
            ));
            let _ = fs::remove_dir_all(&p);
            fs::create_dir_all(&p).unwrap();
            Tmp(fs::canonicalize(&p).unwrap())
        }
        fn write(&self, rel: &str, text: &str) -> PathBuf {
            let p = self.0.join(rel);
            fs::create_dir_all(p.parent().unwrap()).unwrap();
            fs::write(&p, text).unwrap();
            p
        }
    }
    impl Drop for Tmp {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    // ----- key

    #[test]
    fn key_changes_with_each_input_and_only_then() {
        let t = Tmp::new("key");
        let a = t.write("a.lib", "* a\n.model qa npn\n");
        let b = t.write("b.lib", "* b\n");
        let init = t.write(".spiceinit", "set ngbehavior=hs\n");
        let deck = "* deck\n.lib a.lib typ\n.end\n";
        let ver = "ngspice-45";
        let k = |d: &str, l: &[PathBuf], v: &str, h: Option<&str>| deck_key(d, l, &init, v, h).unwrap();
        let base = k(deck, &[a.clone(), b.clone()], ver, Some("hdr"));
        assert_eq!(base.len(), 64);
        // Same inputs, files rewritten with the same bytes: same key.
        fs::write(&a, fs::read(&a).unwrap()).unwrap();
        assert_eq!(k(deck, &[a.clone(), b.clone()], ver, Some("hdr")), base);

        let mut seen = vec![base.clone()];
        let mut differs = |x: String, what: &str| {
            assert!(!seen.contains(&x), "{what}: key did not change");
            seen.push(x);
        };
        differs(k("* deck\n.lib a.lib typ\n.end \n", &[a.clone(), b.clone()], ver, Some("hdr")), "deck text");
        differs(k(deck, &[b.clone(), a.clone()], ver, Some("hdr")), "file order");
        differs(k(deck, std::slice::from_ref(&a), ver, Some("hdr")), "file dropped");
        differs(k(deck, &[a.clone(), b.clone()], "ngspice-44", Some("hdr")), "version");
        differs(k(deck, &[a.clone(), b.clone()], ver, Some("hdR")), "header text");
        differs(k(deck, &[a.clone(), b.clone()], ver, Some("")), "empty header");
        differs(k(deck, &[a.clone(), b.clone()], ver, None), "no header");
        // A copy of a.lib elsewhere: same bytes, other path.
        let a2 = t.write("sub/a.lib", &fs::read_to_string(&a).unwrap());
        differs(k(deck, &[a2, b.clone()], ver, Some("hdr")), "file path");
        // One byte of a loaded file.
        fs::write(&a, "* a\n.model qb npn\n").unwrap();
        differs(k(deck, &[a.clone(), b.clone()], ver, Some("hdr")), "loaded file byte");
        fs::write(&a, "* a\n.model qa npn\n").unwrap();
        assert_eq!(k(deck, &[a.clone(), b.clone()], ver, Some("hdr")), base);
        // .spiceinit bytes.
        fs::write(&init, "set ngbehavior=hsa\n").unwrap();
        differs(k(deck, &[a.clone(), b.clone()], ver, Some("hdr")), ".spiceinit");
    }

    #[test]
    fn key_fields_do_not_run_together() {
        let t = Tmp::new("keyjoin");
        let init = t.write(".spiceinit", "");
        let k1 = deck_key("ab", &[], &init, "c", None).unwrap();
        let k2 = deck_key("a", &[], &init, "bc", None).unwrap();
        assert_ne!(k1, k2);
        let k3 = deck_key("", &[], &init, "", Some("")).unwrap();
        let k4 = deck_key("", &[], &init, "", None).unwrap();
        assert_ne!(k3, k4);
    }

    #[test]
    fn key_missing_file_is_named() {
        let t = Tmp::new("keymiss");
        let init = t.write(".spiceinit", "");
        let e = deck_key("x", &[t.0.join("gone.lib")], &init, "v", None).unwrap_err();
        assert!(e.to_string().contains("gone.lib: cannot read"), "{e}");
        let e = deck_key("x", &[], &t.0.join("no.spiceinit"), "v", None).unwrap_err();
        assert!(e.to_string().contains("no.spiceinit"), "{e}");
    }

    // ----- resolve_loaded

    fn names(v: &[PathBuf]) -> Vec<String> {
        v.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect()
    }

    #[test]
    fn resolve_lib_section_and_include() {
        let t = Tmp::new("resolve");
        let deck_dir = t.0.join("run");
        fs::create_dir_all(&deck_dir).unwrap();
        let sp = t.0.join("models");
        t.write(
            "models/corner.lib",
            "* corner\n.LIB typ\n.param x=1\n.include mod.lib\n.lib nested.lib n1\n.ENDL typ\n\
             .lib fast\n.include fast_mod.lib\n.lib never.lib zz\n.endl fast\n",
        );
        t.write("models/mod.lib", ".model q npn\n.inc 'common.inc'\n");
        t.write("models/common.inc", "* common\n");
        t.write("models/fast_mod.lib", "* read with the file, as ngspice does\n");
        t.write("models/nested.lib", ".lib n0\n.include not_this.inc\n.endl\n.lib n1\n.param y=2\n.endl\n");
        t.write("models/not_this.inc", "* read too: includes are read whatever the section\n");
        t.write("run/beside.inc", "r1 1 0 1k\n");
        t.write("models/extra.lib", ".lib q\n.endl\n");
        let deck = "* deck\n.lib corner.lib TYP\n.include beside.inc ; comment\n.lib 'extra.lib' q\n\
                    .control\nset num_threads=1\n.endc\n.end\n";
        let got = resolve_loaded(deck, &deck_dir, std::slice::from_ref(&sp)).unwrap();
        // Order is the order first read: the deck's include comes while the deck is read,
        // library files when the `.lib` calls are expanded.
        assert_eq!(
            names(&got),
            [
                "beside.inc",
                "corner.lib",
                "mod.lib",
                "common.inc",
                "fast_mod.lib",
                "nested.lib",
                "not_this.inc",
                "extra.lib"
            ]
        );
        assert!(got.iter().all(|p| p.is_absolute()));
        // A section definition in the deck, written there or included, is refused.
        let e = resolve_loaded("* d\n.lib mine\n.endl\n", &deck_dir, &[]).unwrap_err();
        assert!(e.to_string().starts_with("deck: line 2: library section definition"), "{e}");
        let e = resolve_loaded("* d\n.include corner.lib\n", &deck_dir, &[sp]).unwrap_err();
        assert!(e.to_string().contains("corner.lib: line 2: library section definition"), "{e}");
    }

    #[test]
    fn resolve_missing_files_are_named() {
        let t = Tmp::new("resolvemiss");
        let sp = t.0.join("models");
        t.write("models/corner.lib", ".lib typ\n.include gone.lib\n.endl\n");
        let e = resolve_loaded(".lib corner.lib typ\n", &t.0, std::slice::from_ref(&sp)).unwrap_err();
        let s = e.to_string();
        assert!(s.contains("corner.lib: line 2: `gone.lib` not found"), "{s}");
        let e = resolve_loaded("* d\n.include nothere.inc\n", &t.0, std::slice::from_ref(&sp)).unwrap_err();
        assert!(e.to_string().starts_with("deck: line 2: `nothere.inc` not found"), "{e}");
        // A missing section (once the file reads whole).
        t.write("models/gone.lib", "* now here\n");
        let e = resolve_loaded(".lib corner.lib slow\n", &t.0, std::slice::from_ref(&sp)).unwrap_err();
        assert!(e.to_string().starts_with("deck: line 1: library section `slow` not defined in"), "{e}");
        // A missing file behind a `.lib` call inside an unused section is not read.
        t.write("models/two.lib", ".lib a\n.endl\n.lib b\n.lib absent.lib x\n.endl\n");
        assert_eq!(names(&resolve_loaded(".lib two.lib a\n", &t.0, std::slice::from_ref(&sp)).unwrap()), ["two.lib"]);
        let e = resolve_loaded(".lib two.lib b\n", &t.0, &[sp]).unwrap_err();
        assert!(e.to_string().contains("two.lib: line 4: `absent.lib` not found"), "{e}");
    }

    #[test]
    fn resolve_lookup_order() {
        // Deck folder, then sourcepath in order, then the folder of the including file.
        let t = Tmp::new("order");
        let (run, sp1, sp2, own) = (t.0.join("run"), t.0.join("sp1"), t.0.join("sp2"), t.0.join("own"));
        for d in [&run, &sp1, &sp2] {
            fs::create_dir_all(d).unwrap();
        }
        t.write("own/l.lib", ".lib s\n.include x.inc\n.endl\n");
        t.write("own/x.inc", "* own\n");
        let deck = format!(".lib {} s\n", own.join("l.lib").display());
        let sps = [sp1.clone(), sp2.clone()];
        let got = || resolve_loaded(&deck, &run, &sps).unwrap()[1].clone();
        assert!(got().starts_with(&own));
        t.write("sp2/x.inc", "* sp2\n");
        assert!(got().starts_with(&sp2));
        t.write("sp1/x.inc", "* sp1\n");
        assert!(got().starts_with(&sp1));
        t.write("run/x.inc", "* run\n");
        assert!(got().starts_with(&run));
    }

    #[test]
    fn resolve_refuses_bad_lines_and_cycles() {
        let t = Tmp::new("badlines");
        let e = resolve_loaded("* d\n.lib a b c\n", &t.0, &[]).unwrap_err();
        assert!(e.to_string().starts_with("deck: line 2: `.lib` with 3 words"), "{e}");
        let e = resolve_loaded(".include\n", &t.0, &[]).unwrap_err();
        assert!(e.to_string().contains("without a file name"), "{e}");
        let e = resolve_loaded(".include \"a b.inc\n", &t.0, &[]).unwrap_err();
        assert!(e.to_string().contains("unterminated quote"), "{e}");
        t.write("open.lib", ".lib sec\n.param a=1\n");
        let e = resolve_loaded(".lib open.lib sec\n", &t.0, &[]).unwrap_err();
        assert!(e.to_string().contains("open.lib: line 1: section definition without `.endl`"), "{e}");
        t.write("stray.lib", ".lib sec\n.endl\n.endl\n");
        let e = resolve_loaded(".lib stray.lib sec\n", &t.0, &[]).unwrap_err();
        assert!(e.to_string().contains("stray.lib: line 3: `.endl` without"), "{e}");
        t.write("loop.inc", ".include loop.inc\n");
        let e = resolve_loaded(".include loop.inc\n", &t.0, &[]).unwrap_err();
        assert!(matches!(e, CacheError::TooDeep { .. }), "{e}");
        // Quoted names with a blank are one word.
        t.write("a b.inc", "* spaced\n");
        assert_eq!(names(&resolve_loaded(".include \"a b.inc\"\n", &t.0, &[]).unwrap()), ["a b.inc"]);
    }

    #[test]
    fn resolve_nesting_just_inside_and_past_the_bound() {
        let t = Tmp::new("depth");
        // Chain i0 -> i1 -> ... ; the deck's include is depth 0.
        let chain = |n: usize| {
            for k in 0..n {
                let next = if k + 1 < n { format!(".include i{}.inc\n", k + 1) } else { String::new() };
                t.write(&format!("i{k}.inc"), &next);
            }
        };
        chain(MAX_DEPTH);
        assert_eq!(resolve_loaded(".include i0.inc\n", &t.0, &[]).unwrap().len(), MAX_DEPTH);
        chain(MAX_DEPTH + 1);
        let e = resolve_loaded(".include i0.inc\n", &t.0, &[]).unwrap_err();
        assert!(matches!(e, CacheError::TooDeep { .. }), "{e}");
    }

    #[test]
    fn resolve_on_the_kit() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's root for this test");
        let models = PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice/models");
        assert!(models.join("cornerHBT.lib").is_file(), "no cornerHBT.lib under {}", models.display());
        let t = Tmp::new("kit");
        let deck = "* hbt\n.lib cornerHBT.lib hbt_typ\nx1 c b 0 0 npn13G2 Nx=1\n.end\n";
        let got = resolve_loaded(deck, &t.0, std::slice::from_ref(&models)).unwrap();
        // ngspice-45 reads every `.include` of cornerHBT.lib, in any section (see module notes).
        assert_eq!(
            names(&got),
            ["cornerHBT.lib", "sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib", "sg13g2_hbt_stat.lib"]
        );
        let e = resolve_loaded(".lib cornerHBT.lib hbt_nokit\n", &t.0, &[models]).unwrap_err();
        assert!(e.to_string().contains("section `hbt_nokit` not defined"), "{e}");
        let e = resolve_loaded(".lib cornerHBT.lib hbt_typ\n", &t.0, &[]).unwrap_err();
        assert!(e.to_string().contains("`cornerHBT.lib` not found"), "{e}");
    }

    // ----- entries

    const K1: &str = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";

    fn run_dir(t: &Tmp) -> (PathBuf, Vec<String>) {
        let d = t.0.join("run");
        t.write("run/bias_1_p1.dat", " frequency v(2) v(2) \n 1e9 1 2 \n");
        t.write("run/ngspice.log", "No. of Data Rows : 1\n");
        (d, vec!["bias_1_p1.dat".into(), "ngspice.log".into()])
    }

    #[test]
    fn put_get_round_trip() {
        let t = Tmp::new("roundtrip");
        let c = Cache { root: t.0.join("cache") };
        let (d, files) = run_dir(&t);
        assert_eq!(c.get(K1).unwrap(), None);
        let p = c.put(K1, &d, &files).unwrap();
        assert_eq!(p, c.root.join(K1));
        assert_eq!(c.get(K1).unwrap(), Some(p.clone()));
        assert_eq!(fs::read(p.join("bias_1_p1.dat")).unwrap(), fs::read(d.join("bias_1_p1.dat")).unwrap());
        let m = fs::read_to_string(p.join("MANIFEST")).unwrap();
        assert_eq!(m.lines().count(), 2);
        assert!(m.lines().next().unwrap().ends_with("  bias_1_p1.dat"));
        // No temporary folder left behind.
        let left: Vec<_> = fs::read_dir(&c.root).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(left, vec![std::ffi::OsString::from(K1)]);
    }

    fn corrupt_case(tag: &str, spoil: impl Fn(&Path)) {
        let t = Tmp::new(tag);
        let c = Cache { root: t.0.join("cache") };
        let (d, files) = run_dir(&t);
        let p = c.put(K1, &d, &files).unwrap();
        spoil(&p);
        assert_eq!(c.get(K1).unwrap(), None, "{tag}");
        assert!(!p.exists(), "{tag}: corrupt entry left in place");
        // It can be put again.
        assert!(c.put(K1, &d, &files).is_ok());
        assert!(c.get(K1).unwrap().is_some());
    }

    #[test]
    fn changed_byte_is_corrupt() {
        corrupt_case("byte", |p| {
            let f = p.join("bias_1_p1.dat");
            let mut b = fs::read(&f).unwrap();
            b[5] ^= 1;
            fs::write(&f, b).unwrap();
        });
    }

    #[test]
    fn extra_file_is_corrupt() {
        corrupt_case("extra", |p| fs::write(p.join("bias_2_p1.dat"), "x").unwrap());
        corrupt_case("extradir", |p| fs::create_dir(p.join("sub")).unwrap());
    }

    #[test]
    fn missing_file_is_corrupt() {
        corrupt_case("missing", |p| fs::remove_file(p.join("ngspice.log")).unwrap());
    }

    #[test]
    fn bad_manifest_is_corrupt() {
        corrupt_case("nomanifest", |p| fs::remove_file(p.join("MANIFEST")).unwrap());
        corrupt_case("garbled", |p| {
            let m = p.join("MANIFEST");
            let s = fs::read_to_string(&m).unwrap().replacen("  ", " ", 1);
            fs::write(&m, s).unwrap();
        });
        corrupt_case("truncated", |p| {
            let m = p.join("MANIFEST");
            let s = fs::read_to_string(&m).unwrap();
            fs::write(&m, s.trim_end()).unwrap();
        });
        corrupt_case("emptymanifest", |p| fs::write(p.join("MANIFEST"), "").unwrap());
        corrupt_case("entryisfile", |p| {
            fs::remove_dir_all(p).unwrap();
            fs::write(p, "x").unwrap();
        });
    }

    #[test]
    fn second_put_accepts_first() {
        let t = Tmp::new("twoputs");
        let c = Cache { root: t.0.join("cache") };
        let (d, files) = run_dir(&t);
        let p1 = c.put(K1, &d, &files).unwrap();
        // The second worker's run wrote other bytes; the first entry stands.
        t.write("run/ngspice.log", "other\n");
        let p2 = c.put(K1, &d, &files).unwrap();
        assert_eq!(p1, p2);
        assert_eq!(fs::read_to_string(p1.join("ngspice.log")).unwrap(), "No. of Data Rows : 1\n");
        let n = fs::read_dir(&c.root).unwrap().count();
        assert_eq!(n, 1, "temporary folder left behind");
    }

    #[test]
    fn puts_side_by_side_give_one_entry() {
        let t = Tmp::new("race");
        let c = std::sync::Arc::new(Cache { root: t.0.join("cache") });
        let (d, files) = run_dir(&t);
        let hs: Vec<_> = (0..4)
            .map(|_| {
                let (c, d, f) = (c.clone(), d.clone(), files.clone());
                std::thread::spawn(move || c.put(K1, &d, &f).unwrap())
            })
            .collect();
        let ps: Vec<PathBuf> = hs.into_iter().map(|h| h.join().unwrap()).collect();
        assert!(ps.iter().all(|p| *p == c.root.join(K1)));
        assert_eq!(fs::read_dir(&c.root).unwrap().count(), 1, "temporary folder left behind");
        assert!(c.get(K1).unwrap().is_some());
    }

    #[test]
    fn put_replaces_a_corrupt_entry_in_the_way() {
        let t = Tmp::new("inway");
        let c = Cache { root: t.0.join("cache") };
        let (d, files) = run_dir(&t);
        fs::create_dir_all(c.root.join(K1)).unwrap();
        fs::write(c.root.join(K1).join("junk"), "x").unwrap();
        let p = c.put(K1, &d, &files).unwrap();
        assert!(c.get(K1).unwrap() == Some(p));
    }

    #[test]
    fn put_and_get_refuse_bad_input() {
        let t = Tmp::new("badput");
        let c = Cache { root: t.0.join("cache") };
        let (d, files) = run_dir(&t);
        for k in ["", "../x", &K1[..63], &K1.to_uppercase(), &format!("{K1}0")] {
            assert!(matches!(c.get(k), Err(CacheError::BadKey { .. })), "{k}");
            assert!(matches!(c.put(k, &d, &files), Err(CacheError::BadKey { .. })), "{k}");
        }
        for bad in [vec![], vec!["a/b".to_string()], vec!["MANIFEST".to_string()], vec!["x".into(), "x".into()]] {
            assert!(matches!(c.put(K1, &d, &bad), Err(CacheError::BadName { .. })), "{bad:?}");
        }
        let e = c.put(K1, &d, &["gone.dat".to_string()]).unwrap_err();
        assert!(e.to_string().contains("gone.dat: cannot read"), "{e}");
        // The failed put left nothing behind.
        assert_eq!(fs::read_dir(&c.root).unwrap().count(), 0);
    }
}
