use std::process::Command;

fn main() {
    println!("cargo:rerun-if-changed=build.rs");
    println!("cargo:rerun-if-env-changed=PKG_CONFIG_PATH");

    // LINK LIBNGSPICE
    let output = Command::new("pkg-config")
        .args(["--libs", "ngspice"])
        .output()
        .expect("pkg-config is needed to find libngspice");
    if !output.status.success() {
        panic!("pkg-config found no ngspice: {}", String::from_utf8_lossy(&output.stderr).trim());
    }
    let flags = String::from_utf8(output.stdout).expect("pkg-config printed non-UTF-8");
    for flag in flags.split_whitespace() {
        if let Some(folder) = flag.strip_prefix("-L") {
            println!("cargo:rustc-link-search=native={folder}");
            println!("cargo:rustc-link-arg=-Wl,-rpath,{folder}");
        } else if let Some(name) = flag.strip_prefix("-l") {
            println!("cargo:rustc-link-lib=dylib={name}");
        }
    }

    // NGSPICE VERSION
    let version = Command::new("pkg-config")
        .args(["--modversion", "ngspice"])
        .output()
        .expect("pkg-config is needed to find libngspice");
    println!("cargo:rustc-env=UPTIC_NGSPICE_PKG_VERSION={}", String::from_utf8_lossy(&version.stdout).trim());
}
