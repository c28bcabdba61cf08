fn main() {
    eprintln!("radiohbt-extract: not built yet");
    std::process::exit(2);
}
